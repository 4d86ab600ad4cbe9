# -----------------------------------------------------------------------------
# test_lane_bench.py  Read-out, sampling, codes and energy of the lane bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from aldep import eye, prbs

BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"
spec = importlib.util.spec_from_file_location("lane_bench", BENCH)
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

PS = 1e-12
UI = lane.UI
VDD = 0.7


# -----------------------------------------------------------------------------
# deserialiser read-out
# -----------------------------------------------------------------------------
def deserialiser(words, period=8 * UI, start=1e-9, step=2 * PS):
    """rck rising at start + (n + 0.5) * period; q holds word n from start + n * period."""
    words = np.asarray(words)
    t = np.arange(0, start + (len(words) + 1) * period, step)
    n = np.floor((t - start) / period).astype(int)
    phase = (t - start) / period - n
    columns = {"v(rck)": np.where((n >= 0) & (n < len(words)) & (phase >= 0.5), VDD, 0.0)}
    for k in range(8):
        column = np.zeros_like(t)
        inside = (n >= 0) & (n < len(words))
        column[inside] = VDD * words[n[inside], k]
        columns[f"v(q{k})"] = column
    return t, columns


def test_words_are_read_at_rck_in_order():
    words = prbs.prbs7(48).reshape(6, 8)
    t, columns = deserialiser(words)
    edges, read = lane.received_words(t, columns, VDD, 0.0)
    assert read.tolist() == words.tolist()
    assert edges[0] == pytest.approx(1e-9 + 4 * UI, abs=2 * PS)
    assert lane.serial_bits(read).tolist() == prbs.prbs7(48).tolist()


def test_words_before_the_start_are_left_out():
    words = prbs.prbs7(48).reshape(6, 8)
    t, columns = deserialiser(words)
    _, read = lane.received_words(t, columns, VDD, 1e-9 + 2 * 8 * UI)
    assert read.tolist() == words[2:].tolist()


def test_an_output_between_levels_fails():
    words = prbs.prbs7(48).reshape(6, 8)
    t, columns = deserialiser(words)
    columns["v(q3)"] = np.full_like(t, VDD / 2)
    with pytest.raises(lane.LaneFailure):
        lane.received_words(t, columns, VDD, 0.0)


def test_a_stopped_rck_fails():
    t, columns = deserialiser(prbs.prbs7(48).reshape(6, 8))
    columns["v(rck)"] = np.zeros_like(t)
    with pytest.raises(lane.LaneFailure):
        lane.received_words(t, columns, VDD, 0.0)


def test_a_missing_output_fails():
    t, columns = deserialiser(prbs.prbs7(48).reshape(6, 8))
    del columns["v(q7)"]
    with pytest.raises(KeyError):
        lane.received_words(t, columns, VDD, 0.0)


# -----------------------------------------------------------------------------
# eye centre and sampling
# -----------------------------------------------------------------------------
def trapezoid_data(bits, t_first, rise, step=0.25 * PS, low=0.45, high=0.7):
    """NRZ data with linear transitions of length rise starting at each bit boundary."""
    t = np.arange(0, t_first + (bits.size + 1) * UI, step)
    v = np.full_like(t, low if bits[0] == 0 else high)
    for i in range(bits.size):
        start = t_first + i * UI
        before = bits[i - 1] if i else bits[0]
        ramp = np.clip((t - start) / rise, 0, 1)
        here = (t >= start) & (t < start + UI)
        level_from = high if before else low
        level_to = high if bits[i] else low
        v[here] = level_from + (level_to - level_from) * ramp[here]
    return t, v


def test_eye_middle_is_the_middle_of_the_opening_not_the_best_phase():
    bits = prbs.prbs7(80)
    rise = 30 * PS
    t_first = 200 * PS
    t, v = trapezoid_data(bits, t_first, rise)
    found = eye.measure_eye(t, v, bits, UI, t_first, skip=4, max_latency_ui=2)
    middle = lane.eye_middle(t, v, bits, UI, t_first, found, 4)
    # Every transition crosses the centre level rise / 2 after its bit
    # boundary, so the eye is open from there for a whole UI. The flat top
    # puts the best phase at the end of the ramp, 24 ps early.
    open_from = t_first + found.latency_ui * UI + rise / 2
    assert middle == pytest.approx(open_from + UI / 2, abs=1 * PS)
    assert t_first + found.latency_ui * UI + found.phase < middle - 20 * PS


def test_slicer_offset_sign_and_margin():
    bits = prbs.prbs7(60)
    t_first = 100 * PS
    t, v = trapezoid_data(bits, t_first, 20 * PS)
    centre = t_first + UI / 2 + 5 * PS
    threshold = np.full_like(t, 0.6)
    late = centre + np.arange(60) * UI + 3 * PS
    early = centre + np.arange(60) * UI - 4 * PS
    offset, margin, count = lane.slicer_sampling(t, v, threshold, late, bits, centre, UI, range(10, 50))
    assert offset == pytest.approx(3 * PS, abs=1e-15)
    assert count == 40
    assert margin == pytest.approx(0.1, abs=1e-9)     # 0.7 - 0.6 beats 0.6 - 0.45
    offset, _, _ = lane.slicer_sampling(t, v, threshold, early, bits, centre, UI, range(10, 50))
    assert offset == pytest.approx(-4 * PS, abs=1e-15)


def test_margin_picks_the_worse_side_in_both_orders():
    bits = prbs.prbs7(60)
    t, v = trapezoid_data(bits, 100 * PS, 20 * PS)
    crossings = 100 * PS + UI / 2 + np.arange(60) * UI
    low_threshold = np.full_like(t, 0.5)      # zeros 50 mV away, ones 200 mV
    high_threshold = np.full_like(t, 0.66)    # ones 40 mV away, zeros 210 mV
    _, low_margin, _ = lane.slicer_sampling(t, v, low_threshold, crossings, bits, crossings[0], UI, range(0, 60))
    _, high_margin, _ = lane.slicer_sampling(t, v, high_threshold, crossings, bits, crossings[0], UI, range(0, 60))
    assert (low_margin, high_margin) == (pytest.approx(0.05, abs=1e-9), pytest.approx(0.04, abs=1e-9))


def test_a_bit_on_the_wrong_side_gives_a_negative_margin():
    bits = prbs.prbs7(60)
    t, v = trapezoid_data(bits, 100 * PS, 20 * PS)
    crossings = 100 * PS + UI / 2 + np.arange(60) * UI
    wrong = bits.copy()
    wrong[30] ^= 1
    _, margin, _ = lane.slicer_sampling(t, v, np.full_like(t, 0.6), crossings, wrong, crossings[0], UI, range(0, 60))
    assert margin < -0.09


def test_no_crossing_on_the_checked_bits_fails():
    bits = prbs.prbs7(60)
    t, v = trapezoid_data(bits, 100 * PS, 20 * PS)
    crossings = 100 * PS + UI / 2 + np.arange(5) * UI
    with pytest.raises(lane.LaneFailure):
        lane.slicer_sampling(t, v, np.full_like(t, 0.6), crossings, bits, crossings[0], UI, range(20, 60))


# -----------------------------------------------------------------------------
# vref at the first checked bit
# -----------------------------------------------------------------------------
PERIOD = 2 * UI


def vref_wave(settled, start_error, tau, kick=0.0, t_end=12e-9, step=0.5 * PS):
    """A vref settling exponentially from settled + start_error, with kickback
    at the slicer clock's period on top."""
    t = np.arange(0.0, t_end, step)
    return t, settled + start_error * np.exp(-t / tau) + kick * np.sin(2 * np.pi * t / PERIOD)


def test_period_mean_known_answer():
    t = np.linspace(0.0, 1e-9, 401)
    assert lane.period_mean(t, 0.5 + 0.1 * t / 1e-9, 0.2e-9, 0.4e-9) == pytest.approx(0.54, abs=1e-9)
    # points off the grid are interpolated
    assert lane.period_mean(t, t / 1e-9, 0.1234e-9, 0.3e-9) == pytest.approx(0.2734, abs=1e-9)


def test_vref_start_known_answer_and_kickback_left_out():
    t, v = vref_wave(0.57, -4e-3, 1e-9, kick=3e-3)
    t_first = 2e-9
    # mean of an exponential over one period centred on t_first
    expected = -4e-3 * 1e-9 / PERIOD * (np.exp(-(t_first - PERIOD / 2) / 1e-9) - np.exp(-(t_first + PERIOD / 2) / 1e-9))
    assert lane.vref_start(t, v, t_first, PERIOD) == pytest.approx(expected, abs=2e-6)
    # 3 mV of kickback alone moves neither mean
    t, v = vref_wave(0.57, 0.0, 1e-9, kick=3e-3)
    assert abs(lane.vref_start(t, v, t_first, PERIOD)) < 1e-6


def test_vref_start_sign_in_both_orders():
    for error in (-2e-3, 2e-3):
        t, v = vref_wave(0.6, error, 50e-9)
        found = lane.vref_start(t, v, 1e-9, PERIOD)
        assert np.sign(found) == np.sign(error) and 0.15 * abs(error) < abs(found) < 0.25 * abs(error)


def test_a_vref_that_starts_settled_reads_zero():
    t, v = vref_wave(0.6, 0.0, 1e-9)
    assert lane.vref_start(t, v, 1e-9, PERIOD) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("spoil", ["early", "late", "nan", "short", "backwards", "empty"])
def test_vref_start_fails_on_missing_or_garbled_input(spoil):
    t, v = vref_wave(0.6, -2e-3, 1e-9, t_end=4e-9)
    t_first = 2e-9
    if spoil == "early":
        t_first = 0.05e-9                    # its period begins before the run
    elif spoil == "late":
        t_first = 3.95e-9 + PERIOD           # its period ends after the run
    elif spoil == "nan":
        v = v.copy()
        v[100] = np.nan
    elif spoil == "short":
        v = v[:-1]
    elif spoil == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(lane.LaneFailure):
        lane.vref_start(t, v, t_first, PERIOD)


# -----------------------------------------------------------------------------
# wire loads
# -----------------------------------------------------------------------------
def test_every_block_net_gets_a_wire_load():
    lines = ["Vdd vdd 0 {vdd}", "Rd0 d0_src d0 100",
             "xser d0 ck ser_q ser_qb vdd 0 ser8",
             "xbus dq_tx dq_rx ag1_tx ag1_rx vterm 0 bus",
             "xse dq_rx vref_e clk_e se seb vdd 0 slicer dvtp=1.0e-03 dvtn=-2.0e-03",
             "xdly sclk sclkb 0 vdd ld ie io vdd_strobe 0 strobe_dly"]
    loads = lane.wire_loads(lines)
    nets = [load.split()[1] for load in loads]
    assert nets == ["d0", "ck", "ser_q", "ser_qb", "dq_rx", "vref_e", "clk_e", "se", "seb",
                    "sclk", "sclkb", "ld", "ie", "io"]
    assert all(load.endswith(" 0 {0.15f*cfac}") for load in loads)


def lane_deck(settings):
    import types
    corner = types.SimpleNamespace(name="tt", header=Path("h.spice"), folder=Path("."), netlist=Path("n"))
    bits = np.tile([1, 0, 0, 1], 20).astype(np.uint8)
    levels = {"vref_e": 0.57, "vref_o": 0.58, "xvref.t5": 0.43}
    return lane.lane_job(corner, bits, 112, (40, 41), 35, 3e-9, levels, settings).deck.splitlines()


def test_a_lane_deck_loads_the_slicer_outputs_and_the_strobe_pair():
    deck = lane_deck(lane.FAST["tt"])
    loaded = {line.split()[1] for line in deck if line.startswith("Cw_")}
    assert {"se", "seb", "so", "sob", "sclk", "sclkb", "clk_e", "clk_o", "vref_e", "vref_o", "rck"} <= loaded
    assert not loaded & {"vdd", "vddq", "0", "ag1_tx", "dqs_tx"}


def test_a_lane_starts_from_its_operating_point_or_from_the_references_levels():
    deck = lane_deck(lane.FAST["tt"])
    assert not any(line.startswith(".ic") for line in deck)
    assert not [line for line in deck if line.startswith(".tran")][0].endswith("uic")
    deck = lane_deck(dict(lane.FAST["tt"], start="uic"))
    assert [line for line in deck if line.startswith(".tran")][0].endswith(" uic")
    assert ".ic v(xvref.t5)=0.430000000" in deck and ".ic v(vref_o)=0.580000000" in deck


def test_only_the_fast_corner_shunts_its_nodes_for_its_operating_point():
    options = {corner: [line for line in lane_deck(lane.FAST[corner]) if line.startswith(".options")]
               for corner in ("tt", "ss", "ff")}
    assert options["tt"] == options["ss"] == [".options method=trap klu"]
    assert options["ff"] == [".options method=trap klu rshunt=1e+10"]
    ff = lane_deck(lane.FAST["ff"])
    assert not any(line.startswith(".ic") for line in ff)
    assert not [line for line in ff if line.startswith(".tran")][0].endswith("uic")
    deck = lane_deck(dict(lane.REFERENCE, shunt=lane.FAST["ff"]["shunt"]))
    assert [line for line in deck if line.startswith(".options")] == [".options method=gear klu rshunt=1e+10"]


# -----------------------------------------------------------------------------
# reference levels
# -----------------------------------------------------------------------------
RAW_NAMES = ["v(vdd)", "v(n.xvref.xmux_e.n1_0en#di)", "v(t_cal)", "v(t_dn)", "v(t_up)", "v(vddq)",
             "v(vref_e)", "v(vref_o)", "v(xvref.t5)", "i(vdd)"]
RAW_VALUES = [0.7, 0.44, 0.45, 0.52, 0.61, 0.7, 0.574, 0.577, 0.43, -1e-5]


def raw_text(names=RAW_NAMES, values=RAW_VALUES, count=None):
    lines = ["Title: * ALDEP reference levels at tt", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i') else 'voltage'}" for k, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_reference_levels_are_read(tmp_path):
    path = tmp_path / "references.raw"
    path.write_text(raw_text())
    assert lane.read_references(path) == {"xdrv.t_cal": 0.45, "xdrv.t_dn": 0.52, "xdrv.t_up": 0.61,
                                          "vref_e": 0.574, "vref_o": 0.577, "xvref.t5": 0.43}


@pytest.mark.parametrize("text", [
    raw_text(values=RAW_VALUES[:-1]),                                   # a value short
    raw_text(values=RAW_VALUES[:-1] + [float("nan")]),                  # not finite
    raw_text(count=12),                                                 # names short
    raw_text(names=[name.replace("vref_o", "other") for name in RAW_NAMES]),
    raw_text(names=[name.replace("xvref.t5", "other") for name in RAW_NAMES]),
    raw_text().replace("Values:", "Points:"),
    raw_text().replace("-1.000000000000000e-05", "x"),
    "",
])
def test_garbled_reference_levels_fail(tmp_path, text):
    path = tmp_path / "references.raw"
    path.write_text(text)
    with pytest.raises(lane.LaneFailure):
        lane.read_references(path)


def test_missing_reference_file_fails(tmp_path):
    with pytest.raises(lane.LaneFailure):
        lane.read_references(tmp_path / "references.raw")


def test_an_instance_without_pins_fails():
    with pytest.raises(lane.LaneFailure):
        lane.wire_loads(["xlonely slicer"])


# -----------------------------------------------------------------------------
# energy parts
# -----------------------------------------------------------------------------
def supplies(t, amps):
    """Lane columns with constant branch currents (negative while a source delivers)."""
    columns = {"i(vdd)": np.full(t.size, -amps["vdd"]), "i(vddq)": np.full(t.size, -amps["vddq"]),
               "i(vdd_strobe)": np.full(t.size, -amps["strobe"]),
               "i(vterm_strobe)": np.full(t.size, -amps["strobe_term"]),
               f"v({lane.TERMINATION_NODE})": np.full(t.size, 0.7 - 40 * amps["term"])}
    for name in ("1g6", "3g2", "6g4"):
        columns[f"v(ck{name}_src)"] = np.full(t.size, 0.7)
        columns[f"i(vck{name})"] = np.full(t.size, -amps["clock"])
    return columns


def test_energy_parts_known_answer():
    t = np.linspace(0, 2e-9, 101)
    amps = {"vdd": 1e-3, "vddq": 2e-3, "strobe": 8e-3, "strobe_term": 16e-3, "term": 3e-3, "clock": 1e-4}
    parts = lane.energy_parts(t, supplies(t, amps), 0.7, 0.7, 0, 2e-9)
    per_amp = 0.7 * UI * 1e12                       # pJ per bit for 1 A from 0.7 V
    assert parts["vdd"] == pytest.approx(1e-3 * per_amp)
    assert parts["vddq"] == pytest.approx(2e-3 * per_amp)
    assert parts["termination"] == pytest.approx(3e-3 * per_amp)
    assert parts["strobe_supply"] == pytest.approx(1e-3 * per_amp)          # an eighth of 8 mA
    assert parts["strobe_termination"] == pytest.approx(2e-3 * per_amp)     # an eighth of 16 mA
    assert parts["clock_sources"] == pytest.approx(3e-4 * per_amp)
    assert all(value > 0 for value in parts.values())


def test_energy_parts_need_every_column():
    t = np.linspace(0, 2e-9, 101)
    columns = supplies(t, {"vdd": 1e-3, "vddq": 1e-3, "strobe": 1e-3, "strobe_term": 1e-3, "term": 1e-3,
                           "clock": 1e-4})
    del columns["i(vdd_strobe)"]
    with pytest.raises(KeyError):
        lane.energy_parts(t, columns, 0.7, 0.7, 0, 2e-9)


# -----------------------------------------------------------------------------
# steady clock
# -----------------------------------------------------------------------------
def test_clock_is_steady_after_its_last_uneven_interval():
    period = 2 * UI
    crossings = np.concatenate(([0.57e-9, 0.7257e-9, 0.9615e-9], 0.9615e-9 + 167 * PS + np.arange(20) * period))
    assert lane.steady_from(crossings, period) == pytest.approx(0.9615e-9 + 167 * PS)


def test_an_even_clock_is_steady_from_its_first_crossing():
    crossings = 1e-9 + np.arange(20) * 2 * UI
    assert lane.steady_from(crossings, 2 * UI) == pytest.approx(1e-9)


@pytest.mark.parametrize("crossings", [
    1e-9 + np.arange(3) * 2 * UI,                                   # too few
    1e-9 + np.arange(20) * 2 * UI + np.where(np.arange(20) == 18, 10 * PS, 0),   # uneven at the end
])
def test_a_clock_that_never_settles_fails(crossings):
    with pytest.raises(lane.LaneFailure):
        lane.steady_from(crossings, 2 * UI)


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def test_stop_children_ends_only_the_named_child():
    import subprocess
    import time
    named, other = subprocess.Popen(["sleep", "20"]), subprocess.Popen(["cat"], stdin=subprocess.PIPE)
    try:
        lane.stop_children("sleep")
        time.sleep(0.3)
        assert named.poll() == -15 and other.poll() is None
    finally:
        for process in (named, other):
            if process.poll() is None:
                process.kill()
            process.wait()


# -----------------------------------------------------------------------------
# training stop step
# -----------------------------------------------------------------------------
def test_stop_step_reads_status_bits_6_to_4():
    from aldep.codes import stop_step
    assert stop_step(0x03) == 0                 # trained and running
    assert stop_step(0xE0) == 6                 # step 6 timed out
    assert stop_step(0xA0) == 2                 # step 2 timed out
    assert stop_step(0x14) == 1                 # calibration stopped on flag_low
    assert stop_step(-1) == -1                  # no STATUS before the poll limit


@pytest.mark.parametrize("status", [256, -2, 3.0, "0xe0", None, True])
def test_stop_step_refuses_what_is_not_a_status(status):
    from aldep.codes import stop_step
    with pytest.raises(ValueError):
        stop_step(status)


# -----------------------------------------------------------------------------
# bench scripts' imports
# -----------------------------------------------------------------------------
def bench_imports(folder):
    """{script: sibling scripts it imports anywhere in its text} of a folder of scripts."""
    import ast
    names = {path.stem for path in folder.glob("*.py")}
    graph = {}
    for path in folder.glob("*.py"):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                found.add(node.module.split(".")[0])
        graph[path.stem] = sorted(found & names - {path.stem})
    return graph


def import_cycle(graph):
    """A cycle of the import graph as a list of names, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in graph.get(name, ()):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                cycle = visit(other, trail + [other])
                if cycle:
                    return cycle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name, [name])
            if cycle:
                return cycle
    return None


def test_a_planted_import_cycle_is_found(tmp_path):
    (tmp_path / "a.py").write_text("import b\n")
    (tmp_path / "b.py").write_text("def f():\n    from c import g\n")
    (tmp_path / "c.py").write_text("import os\nimport a\n")
    assert import_cycle(bench_imports(tmp_path)) == ["a", "b", "c", "a"]
    (tmp_path / "c.py").write_text("import os\n")
    assert import_cycle(bench_imports(tmp_path)) is None


def test_bench_scripts_import_as_a_tree():
    graph = bench_imports(BENCH.parent)
    assert "blocks" in graph["model"] and "blocks" in graph["drift"] and "drift" in graph["model"]
    assert import_cycle(graph) is None


def test_a_lane_without_an_operating_point_runs_again_from_uic(monkeypatch, tmp_path):
    import types
    from aldep import spice
    corner = types.SimpleNamespace(name="tt", header=Path("h.spice"), folder=tmp_path, netlist=Path("n"))
    starts, failures = [], ["Error: Transient op failed, timestep too small"]

    def run(job, folder, t_stop):
        starts.append([line for line in job.deck.splitlines() if line.startswith(".tran")][0].endswith("uic"))
        if failures:
            raise spice.BenchFailure(f"ngspice failed in lane (exit -15): ['{failures.pop()}']")
        return {"lane": (None, tmp_path)}

    monkeypatch.setattr(lane, "run_with_progress", run)
    monkeypatch.setattr(lane.waveform, "read_wrdata", lambda path: (np.array([0.0, 3e-9]), {}))
    bits = np.tile([1, 0, 0, 1], 20).astype(np.uint8)
    lane.simulate(corner, bits, 112, (40, 41), 35, 3e-9, {"vref_e": 0.57}, (0.0, 0.0))
    assert starts == [False, True]

    # any other failure is the bench's
    starts.clear()
    failures.append("Error: something else")
    with pytest.raises(spice.BenchFailure):
        lane.simulate(corner, bits, 112, (40, 41), 35, 3e-9, {"vref_e": 0.57}, (0.0, 0.0))
    assert starts == [False]
