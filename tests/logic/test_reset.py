# ---------------------------------------------------------------------------
# test_reset.py      Every top-level output known after reset
# ---------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import pytest

import reset
from logic_sim import ROOT, LogicSimError

CLOCK_PERIODS_PS = {"tx_clk800": 1250, "tx_clk1g6": 625, "ctl_clk800": 1250, "rx_clk1g6": 625}
RESET = "rst_n"
PORT = re.compile(r"^(?:(input|output)\s+(?:logic\s+)?(?:\[(\d+):(\d+)\]\s*)?)?([A-Za-z_]\w*)$")


def module_ports(path, module):
    """[(direction, name, width)] of the ANSI port list of module in path.

    Raise ValueError on any port item that is not a plain input or output
    of logic with a numeric range, so that no output goes unread.
    """
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{module}\b", text)
    if not found:
        raise ValueError(f"{path}: no module {module}")
    rest = text[found.end():]
    rest = re.sub(r"^\s*import\s+[\w:*]+\s*;", "", rest)
    rest = rest.lstrip()
    if rest.startswith("#"):
        rest = rest[_group_end(rest, rest.index("(")) + 1:]
    rest = rest.lstrip()
    if not rest.startswith("("):
        raise ValueError(f"{path}: no port list after module {module}")
    body = rest[1:_group_end(rest, 0)]

    ports, direction, width = [], None, None
    for item in (part.strip() for part in body.split(",")):
        match = PORT.match(re.sub(r"\s+", " ", item))
        if not match:
            raise ValueError(f"{path}: cannot read port item {item!r}")
        if match.group(1):
            direction = match.group(1)
            width = int(match.group(2)) - int(match.group(3)) + 1 if match.group(2) else 1
        if direction is None:
            raise ValueError(f"{path}: port {match.group(4)} has no direction")
        ports.append((direction, match.group(4), width))
    if not ports:
        raise ValueError(f"{path}: module {module} has no ports")
    return ports


def _group_end(text, start):
    depth = 0
    for position in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[position], 0)
        if depth == 0:
            return position
    raise ValueError("unbalanced parentheses in a module header")


def unknown_bits(value_text):
    """Number of characters of a logic value that are not 0 or 1."""
    return sum(1 for character in value_text if character not in "01")


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, Timer
except ImportError:
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def outputs_known_after_reset(dut):
        top = os.environ["RESET_TOP"]
        ports = module_ports(os.environ["RESET_HEADER"], top)
        clocks = [name for direction, name, _ in ports if direction == "input" and name in CLOCK_PERIODS_PS]
        for direction, name, width in ports:
            handle = getattr(dut, name)
            assert len(handle) == width, f"{name}: {len(handle)} bits in the simulation, {width} in the header"
            if direction == "input" and name not in clocks:
                assert "clk" not in name, f"input {name} looks like a clock without a period"
                handle.value = 0

        # reset with every clock running, then a few cycles of each
        dut.rst_n.value = 0
        for name in clocks:
            period = CLOCK_PERIODS_PS[name]
            cocotb.start_soon(Clock(getattr(dut, name), period, period_high=period // 2, unit="ps").start())
        await Timer(10_000, unit="ps")
        dut.rst_n.value = 1
        for name in clocks:
            await ClockCycles(getattr(dut, name), 16)

        unknown, outputs = 0, 0
        for direction, name, width in ports:
            if direction != "output":
                continue
            outputs += 1
            text = str(getattr(dut, name).value)
            count = unknown_bits(text)
            if count:
                dut._log.error("%s = %s has %d unknown bits", name, text, count)
            else:
                int(getattr(dut, name).value)
            unknown += count

        result = {"top": top, "outputs": outputs, "unknown_outputs": unknown}
        Path(os.environ["LOGIC_BUILD_DIR"], "reset_result.json").write_text(json.dumps(result))
        dut._log.info("unknown_outputs = %d", unknown)
        assert outputs > 0, "no output was read"
        assert unknown == 0, f"{unknown} output bits are X or Z after reset"


# ---------------------------------------------------------------------------
# pytest
# ---------------------------------------------------------------------------

PROBE = ROOT / "tests" / "cases" / "reset_probe.sv"


def test_ports_of_both_tops_are_read():
    for top in reset.TOPS:
        ports = module_ports(ROOT / "rtl" / f"{top}.sv", top)
        assert any(direction == "output" for direction, _, _ in ports)
        assert ("input", RESET, 1) in ports


def test_port_widths_and_carried_direction():
    ports = module_ports(PROBE, "reset_probe")
    assert ("output", "partly_unknown", 4) in ports
    assert ("output", "floating", 1) in ports
    assert ("output", "known", 8) in ports
    assert ("input", "ctl_clk800", 1) in ports and ("input", "rst_n", 1) in ports


def test_garbled_header_fails(tmp_path):
    header = tmp_path / "garbled.sv"
    header.write_text("module garbled (input logic clk, output wire [N-1:0] q);\nendmodule\n")
    with pytest.raises(ValueError):
        module_ports(header, "garbled")
    with pytest.raises(ValueError):
        module_ports(header, "other")
    with pytest.raises(FileNotFoundError):
        module_ports(tmp_path / "missing.sv", "garbled")


def test_unknown_bit_count():
    assert unknown_bits("01xz") == 2
    assert unknown_bits("XXXX0000") == 4
    assert unknown_bits("0101") == 0


def test_probe_unknowns_counted_exactly():
    unknown, failures = reset.run_reset(tops=("reset_probe",), sources={"reset_probe": PROBE})
    assert unknown == 3
    assert failures == 1


def test_reset_outputs_known():
    try:
        unknown, failures = reset.run_reset()
    except LogicSimError as error:
        pytest.fail(str(error))
    assert unknown == 0
    assert failures == 0


def test_missing_simulator_fails(monkeypatch):
    import logic_sim

    monkeypatch.setattr(logic_sim.shutil, "which", lambda name: None)
    with pytest.raises(LogicSimError, match="iverilog"):
        logic_sim.require_tools()
    assert reset.main() == 2


def test_source_that_does_not_compile_fails(tmp_path):
    import logic_sim

    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a);\n  assign = a;\nendmodule\n")
    with pytest.raises(LogicSimError, match="did not compile"):
        logic_sim.run("broken", "test_reset", name="reset_broken", extra_sources=[broken])
