# -----------------------------------------------------------------------------
# test_wires.py       Wire load on every local net of every cell and parent
# -----------------------------------------------------------------------------
# Every net inside a subcircuit of cells/ carries an estimated wire load of
# at least 0.15 fF x cfac: a capacitor named Cw_* from the net to the cell's
# ground, in the cell itself or, for a net that a child cell drives, on that
# child's port (the cells wire the ports that they drive). The slicer and
# both emphasis legs scale theirs by their parameter wire.
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

# Nets left without a wire load on purpose: (cell, net) -> reason. None now.
LEFT_OUT = {}

# Cells whose wire loads scale by their parameter wire, default 1.
SCALED = ("slicer", "emph_leg_dn", "emph_leg_up")

GROUNDS = ("vss", "0")
WIRE_VALUE = re.compile(r"^\{(\d+(?:\.\d+)?)f\*cfac(\*wire)?\}$")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and '$' remarks removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: {"ports", "params", "devices"}} of a netlist's subcircuits; each
    device is (name, nodes, model or child name or None, value words)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{words[1]} opens inside {current['name']}")
            pins = [word for word in words[2:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = {"name": words[1], "ports": pins, "params": params, "devices": []}
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{line} closes nothing")
            found[current["name"]] = current
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"a device outside any subcircuit: {line}")
        else:
            current["devices"].append(device(words))
    if current is not None:
        raise NetlistError(f"{current['name']} is never closed")
    return found


def device(words):
    kind = words[0][0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    if kind == "N":
        if len(plain) < 5:
            raise NetlistError(f"a transistor without four nodes: {' '.join(words)}")
        return words[0], plain[:4], plain[4], []
    if kind == "X":
        if len(plain) < 2:
            raise NetlistError(f"an instance without pins: {' '.join(words)}")
        return words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]
    if kind in "RCLVIEGFHB":
        if len(plain) < 3:
            raise NetlistError(f"a two-terminal device without a value: {' '.join(words)}")
        return words[0], plain[:2], None, plain[2:]
    raise NetlistError(f"a device of unknown kind: {' '.join(words)}")


def own_wire(cell, net):
    """Value words of the cell's own Cw_* capacitors on net, to its ground."""
    return [values for name, nodes, _, values in cell["devices"]
            if name[0].upper() == "C" and name.lower().startswith("cw")
            and nodes[0] == net and nodes[1] in GROUNDS]


def wired_ports(name, cells, seen=()):
    """Ports of cell name that carry a wire load inside it or inside a child."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    if name in seen:
        raise NetlistError(f"{name} instantiates itself")
    cell = cells[name]
    return {port for port in cell["ports"] if carrier(cell, port, cells, seen + (name,))}


def carrier(cell, net, cells, seen=()):
    """Where net's wire load sits: 'own', a child instance's name, or None."""
    if own_wire(cell, net):
        return "own"
    for instance, nodes, child, _ in cell["devices"]:
        if instance[0].upper() != "X" or net not in nodes:
            continue
        if child not in cells:
            raise NetlistError(f"{cell['name']}.{instance} instantiates {child}, which cells/ does not hold")
        ports = cells[child]["ports"]
        if len(ports) != len(nodes):
            raise NetlistError(f"{cell['name']}.{instance} has {len(nodes)} pins for {child}'s {len(ports)}")
        wired = wired_ports(child, cells, seen)
        if any(node == net and port in wired for node, port in zip(nodes, ports)):
            return instance
    return None


def unwired_nets(cells, left_out=None):
    """(cell, net) of every net inside a subcircuit that carries no wire load."""
    left_out = LEFT_OUT if left_out is None else left_out
    missing = []
    for name, cell in sorted(cells.items()):
        for instance, nodes, child, _ in cell["devices"]:
            if instance[0].upper() == "X" and len(cells.get(child, {"ports": ()})["ports"]) != len(nodes):
                raise NetlistError(f"{name}.{instance} does not match a subcircuit {child} of cells/")
        nets = []
        for _, nodes, _, _ in cell["devices"]:
            nets += [node for node in nodes if node not in nets]
        for net in nets:
            if net in cell["ports"] or net in GROUNDS or (name, net) in left_out:
                continue
            if carrier(cell, net, cells) is None:
                missing.append((name, net))
    return missing


def light_wires(cells):
    """Cw_* capacitors below 0.15 fF x cfac or not written as a multiple of cfac."""
    light = []
    for name, cell in sorted(cells.items()):
        for device_name, nodes, _, values in cell["devices"]:
            if device_name[0].upper() != "C" or not device_name.lower().startswith("cw"):
                continue
            match = WIRE_VALUE.match(values[0]) if values else None
            if not match or float(match.group(1)) < 0.15:
                light.append((name, device_name, " ".join(values)))
    return light


def read_cells(folder=CELLS):
    cells = {}
    for path in sorted(folder.glob("*.sp")):
        for name, cell in subcircuits(path.read_text()).items():
            if name in cells:
                raise NetlistError(f"{name} is defined twice")
            cells[name] = cell
    if not cells:
        raise NetlistError(f"no subcircuit in {folder}")
    return cells


# -----------------------------------------------------------------------------
# the cells as committed
# -----------------------------------------------------------------------------
def test_every_net_of_every_cell_and_parent_is_wired():
    cells = read_cells()
    assert {"des", "drv", "ser8", "strobe_dly", "vref_dac"} <= set(cells), "a parent is missing from cells/"
    assert unwired_nets(cells) == []


def test_every_wire_load_is_at_least_015_ff_times_cfac():
    assert light_wires(read_cells()) == []


def test_left_out_nets_exist():
    cells = read_cells()
    for (name, net), reason in LEFT_OUT.items():
        assert reason.strip()
        assert any(net in nodes for _, nodes, _, _ in cells[name]["devices"]), (name, net)


@pytest.mark.parametrize("name", SCALED)
def test_scaled_cells_take_one_wire_parameter(name):
    cell = read_cells()[name]
    assert cell["params"].get("wire") == "1"
    loads = [values[0] for device_name, _, _, values in cell["devices"] if device_name.lower().startswith("cw")]
    assert loads and all(value.endswith("*cfac*wire}") for value in loads)


def test_nothing_else_scales_by_wire():
    for name, cell in read_cells().items():
        if name in SCALED:
            continue
        for _, _, _, values in cell["devices"]:
            assert not any("wire}" in value and "wire_leg" not in value for value in values), name


def test_drv_passes_its_wire_leg_to_both_legs():
    drv = read_cells()["drv"]
    assert drv["params"].get("wire_leg") == "1"
    legs = {child: extra for _, _, child, extra in drv["devices"] if child in ("emph_leg_dn", "emph_leg_up")}
    assert legs == {"emph_leg_dn": ["wire={wire_leg}"], "emph_leg_up": ["wire={wire_leg}"]}


# -----------------------------------------------------------------------------
# the check itself, on small netlists
# -----------------------------------------------------------------------------
LEAF = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=2
Nn y a vss vss nmos_slvt l=20n nfin=2
Cw_y y vss {0.15f*cfac}
.ends inv
"""

PARENT = """
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
.ends buf
"""


def test_a_net_that_a_child_drives_is_wired_by_its_port():
    cells = subcircuits(LEAF + PARENT)
    assert unwired_nets(cells) == []
    assert carrier(cells["buf"], "m", cells) == "Xi1"


def test_a_net_without_a_load_is_found():
    leaf = LEAF.replace("Cw_y y vss {0.15f*cfac}\n", "")
    cells = subcircuits(leaf.replace("Nn y a vss", "Nn y a mid") + PARENT)
    # the inverter's own node mid, and the parent's m, which the child no longer wires
    assert unwired_nets(cells) == [("buf", "m"), ("inv", "mid")]
    assert unwired_nets(cells, {("buf", "m"): "bench", ("inv", "mid"): "bench"}) == []


def test_a_net_loaded_only_through_a_childs_input_is_found():
    # the child wires y, not a; a net that only reaches a child's input is bare
    cells = subcircuits(LEAF + ".subckt two a y vdd vss\nXi a y vdd vss inv\nNx a q vss vss nmos_slvt nfin=1\n.ends two\n")
    assert unwired_nets(cells) == [("two", "q")]


def test_light_and_garbled_loads_are_found():
    cells = subcircuits(LEAF.replace("{0.15f*cfac}", "{0.05f*cfac}")
                        + LEAF.replace("inv", "inv2").replace("{0.15f*cfac}", "0.15f"))
    assert [entry[:2] for entry in light_wires(cells)] == [("inv", "Cw_y"), ("inv2", "Cw_y")]


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        unwired_nets(subcircuits(PARENT))                 # child missing
    with pytest.raises(NetlistError):
        subcircuits(LEAF.replace(".ends inv", ""))       # never closed
    with pytest.raises(NetlistError):
        subcircuits(".subckt x a\nQ1 a b c npn\n.ends x\n")
    with pytest.raises(NetlistError):
        unwired_nets(subcircuits(LEAF + ".subckt bad a vdd vss\nXi a vdd vss inv\nNx a m vss vss n nfin=1\n.ends bad\n"))
    with pytest.raises(NetlistError):
        read_cells(Path("/nonexistent-cells-folder"))
