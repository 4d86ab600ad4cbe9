# ---------------------------------------------------------------------------
# test_logic_bench.py  Packing, reference counts and read-out of the logic bench
# ---------------------------------------------------------------------------

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))

import link       # noqa: E402
import plan       # noqa: E402
import reference  # noqa: E402
import results    # noqa: E402
import runner     # noqa: E402
from aldep.prbs import prbs7, prbs15  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# packing between the model and the RTL vectors
# ---------------------------------------------------------------------------
def test_lane_words_known_answer():
    vector = link.pack_words([0x1234, 0xABCD] + [0] * 6)
    assert vector == 0xABCD1234
    assert link.lane_words(vector)[:3] == [0x1234, 0xABCD, 0]
    assert link.lane_words(0xF << 124)[7] == 0xF000


def test_bits_in_wire_order():
    rows = link.vector_bits(link.pack_words([0x0003, 0xC000] + [0] * 6))
    assert rows[0].tolist() == [1, 1] + [0] * 14
    assert rows[1].tolist() == [0] * 14 + [1, 1]
    rows[2, 1] = 1
    assert link.lane_words(link.bits_vector(rows))[2] == 0x0002


def test_vector_bits_rows_are_lanes_in_wire_order():
    vector = link.pack_words([0, 0, 0x0001, 0, 0, 0x8000, 0, 0])
    rows = link.vector_bits(vector)
    assert rows.shape == (8, 16)
    assert rows[2].tolist() == [1] + [0] * 15
    assert rows[5].tolist() == [0] * 15 + [1]
    assert rows.sum() == 2
    assert link.bits_vector(rows) == vector
    assert link.bits_vector(rows[::-1]) != vector


def test_vref_fields_slicer_zero_lowest():
    vector = 5 | 63 << 6 | 17 << (6 * 15)
    codes = link.vref_fields(vector)
    assert codes[0] == 5 and codes[1] == 63 and codes[15] == 17
    assert sum(codes) == 5 + 63 + 17


@pytest.mark.parametrize("bad", [
    lambda: link.lane_words(1 << 128),
    lambda: link.lane_words(-1),
    lambda: link.bits_vector(np.full((8, 16), 2)),
    lambda: link.bits_vector(np.zeros((8, 15), np.uint8)),
    lambda: link.pack_words([1 << 16]),
    lambda: link.vector_bits(1 << 128),
])
def test_packing_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        bad()


# ---------------------------------------------------------------------------
# the byte around a stand-in model
# ---------------------------------------------------------------------------
class Ahead:
    """Slot k decides bit k + lead; records each call's settings."""

    memory = 5

    def __init__(self, lead=0):
        self.lead = lead
        self.calls = []

    def decisions(self, bits, vref_e, vref_o, delay, rng, offset_e=0.0, offset_o=0.0, drift=None):
        self.calls.append((vref_e, vref_o, delay, offset_e, offset_o, len(bits)))
        bits = np.asarray(bits, dtype=np.uint8)
        return np.concatenate([bits[self.lead:], np.full(self.lead, bits[-1], np.uint8)])


class Parity(Ahead):
    """Slot k decides k's parity, so a slot that drifts to the other slicer shows."""

    def decisions(self, bits, *args, **kwargs):
        return (np.arange(len(bits)) % 2).astype(np.uint8)


def drive(byte, words, vref=46, delay=10):
    codes = link.pack_words([vref] * 16, 6)
    sent, received = [], []
    rng = np.random.default_rng(3)
    for _ in range(words):
        rows = rng.integers(0, 2, (8, 16)).astype(np.uint8)
        sent.append(rows)
        received.append(link.vector_bits(byte.exchange(link.bits_vector(rows), codes, delay)))
    return np.concatenate(sent, axis=1), np.concatenate(received, axis=1)


@pytest.mark.parametrize("batch", [1, 3])
@pytest.mark.parametrize("lead", [0, 2, 11])
def test_byte_latency_and_lookahead(batch, lead):
    byte = link.Byte(Ahead(lead), seed=1, batch=batch)
    sent, received = drive(byte, 12)
    assert (received[:, :16 * batch] == 1).all()
    late = received[:, 16 * batch:]
    for lane in range(8):
        assert np.array_equal(late[lane, :late.shape[1] - lead], sent[lane, lead:late.shape[1]])


def test_byte_keeps_slot_parity():
    byte = link.Byte(Parity(), seed=1, batch=2)
    _, received = drive(byte, 9)
    assert (received[:, 32::2] == 0).all() and (received[:, 33::2] == 1).all()


def test_byte_skew_delays_one_lane():
    byte = link.Byte(Ahead(), seed=1, batch=1, skews=[0, 0, 0, 3, 0, 0, 0, 0])
    sent, received = drive(byte, 8)
    assert np.array_equal(received[3, 16 + 3:], sent[3, :-16 - 3])
    assert np.array_equal(received[2, 16:], sent[2, :-16])


def test_byte_groups_lanes_with_equal_settings():
    model = Ahead()
    offsets = [(0.0, 0.0)] * 7 + [(0.01, -0.01)]
    byte = link.Byte(model, seed=1, batch=4, offsets=offsets)
    drive(byte, 9)
    assert len(model.calls) == 2 * 2
    assert {call[3] for call in model.calls} == {0.0, 0.01}


def test_byte_stuck_and_flips():
    byte = link.Byte(Ahead(), seed=1, batch=1)
    byte.lanes[1].stuck = [0, None]
    byte.lanes[6].stuck = [None, 1]
    byte.lanes[4].flips = [np.zeros(16, np.uint8), np.eye(16, dtype=np.uint8)[3]]
    sent, received = drive(byte, 6)
    assert (received[1, 0::2] == 0).all() and np.array_equal(received[1, 17::2], sent[1, 1:-16:2])
    assert (received[6, 1::2] == 1).all() and np.array_equal(received[6, 16::2], sent[6, 0:-16:2])
    assert received[4, 16 + 3] != sent[4, 3]
    assert np.array_equal(np.delete(received[4, 16:], 3), np.delete(sent[4, :-16], 3))


# ---------------------------------------------------------------------------
# the checker's count, made in Python
# ---------------------------------------------------------------------------
def test_clean_sequences_count_nothing():
    assert reference.checker_misses(prbs7(300, seed=0x45)).size == 0
    assert reference.checker_misses(prbs15(300, seed=0x4155), prbs=15).size == 0
    assert reference.checker_misses(prbs15(300, seed=0x4155), prbs=7).size > 0


def test_single_flip_counts_three_at_known_bits():
    stream = prbs7(200, seed=0x45)
    stream[50] ^= 1
    assert reference.checker_misses(stream).tolist() == [50, 56, 57]


def test_adjacent_flips_count_four():
    stream = prbs7(200, seed=0x45)
    stream[[80, 81]] ^= 1
    assert reference.checker_misses(stream).tolist() == [80, 81, 86, 88]


def test_stuck_streams_count_every_bit():
    assert len(reference.checker_misses(np.zeros(100, np.uint8))) == 93
    assert len(reference.checker_misses(np.ones(100, np.uint8))) == 93


def test_slicer_errors_keep_even_and_odd_apart():
    even, odd = prbs7(150, seed=0x45), prbs7(150, seed=0x1C)
    lane = np.empty(300, np.uint8)
    lane[0::2], lane[1::2] = even, odd
    assert reference.slicer_errors(lane) == (0, 0)
    hit = lane.copy()
    hit[2 * 60] ^= 1
    assert reference.slicer_errors(hit) == (3, 0)
    hit = lane.copy()
    hit[2 * 60 + 1] ^= 1
    assert reference.slicer_errors(hit) == (0, 3)


def lane_bytes(flip=None):
    """Bytes of a clean lane, even and odd PRBS7 interleaved, with one bit flipped."""
    lane = np.empty(304, np.uint8)
    lane[0::2], lane[1::2] = prbs7(152, seed=0x45), prbs7(152, seed=0x1C)
    if flip is not None:
        lane[flip] ^= 1
    return np.packbits(lane.reshape(-1, 8), axis=1, bitorder="little").ravel()


def test_byte_errors_at_known_bytes():
    assert reference.byte_errors(lane_bytes()).sum() == 0
    # even bit 60 misses itself and predicts bits 66 and 67: serial bits 120, 132, 134
    rows = reference.byte_errors(lane_bytes(flip=2 * 60))
    assert rows[15].tolist() == [1, 0] and rows[16].tolist() == [2, 0] and rows.sum() == 3
    rows = reference.byte_errors(lane_bytes(flip=2 * 60 + 1))
    assert rows[15].tolist() == [0, 1] and rows[16].tolist() == [0, 2] and rows.sum() == 3


def window(values, counted, clears=()):
    """Receive cycles of the lane's bytes beside a clean second lane."""
    return [([int(v), int(c)], k in counted, k in clears) for k, (v, c) in enumerate(zip(values, lane_bytes()))]


def test_window_counts_edges_and_clear():
    values = lane_bytes(flip=2 * 60)
    # first and last counted bytes both carry errors
    counts, counted, _ = reference.window_counts(window(values, range(15, 17), clears=(3,)))
    assert counts == [3, 0, 0, 0] and counted.sum() == 2
    # a window one byte short at either end loses that byte's errors
    assert reference.window_counts(window(values, range(16, 30)))[0][0] == 2
    assert reference.window_counts(window(values, range(5, 16)))[0][0] == 1
    # a clear at or after a counted byte empties the count
    assert reference.window_counts(window(values, range(10, 30), clears=(15,)))[0][0] == 2
    assert reference.window_counts(window(values, range(10, 30), clears=(16,)))[0][0] == 0
    # the odd slicer of the second lane counts on its own
    samples = [([int(c), int(v)], k >= 10, False) for k, (v, c) in enumerate(zip(lane_bytes(flip=2 * 60 + 1),
                                                                                  lane_bytes()))]
    assert reference.window_counts(samples)[0] == [0, 0, 0, 3]


@pytest.mark.parametrize("bad", [
    lambda: reference.byte_errors([]),
    lambda: reference.byte_errors([1, 256]),
    lambda: reference.byte_errors([[1, 2]]),
    lambda: reference.window_counts([]),
    lambda: reference.window_counts([([1, 2], True, False), ([1], True, False)]),
])
def test_window_counts_reject_garbled_input(bad):
    with pytest.raises(ValueError):
        bad()


def test_code_moves_known_answer():
    # user words, a burst whose window moves slicer 1 by four, re-centring
    # steps of slicer 0 after the window, then user words again
    codes = [[10, 20], [10, 20], [10, 24], [10, 24], [11, 24], [12, 24], [12, 24], [12, 24]]
    counting = [0, 1, 1, 0, 0, 0, 0, 0]
    ready = [1, 0, 0, 0, 0, 0, 1, 1]
    assert reference.code_moves(codes, counting, ready) == (2, [], 0)
    # a jump of two after the last window is found, in either slicer
    late = [row[:] for row in codes]
    late[5] = [13, 24]
    late[6] = late[7] = [13, 24]
    assert reference.code_moves(late, counting, ready) == (1, [(5, 0, 2)], 0)
    swapped = [row[::-1] for row in late]
    assert reference.code_moves(swapped, counting, ready) == (1, [(5, 1, 2)], 0)
    # a move while user words flow
    moved = [row[:] for row in codes]
    moved[7] = [12, 23]
    assert reference.code_moves(moved, counting, ready)[2] == 1


@pytest.mark.parametrize("bad", [
    lambda: reference.code_moves([[1, 2]], [0], [1]),
    lambda: reference.code_moves([[1, 2], [1, 2]], [0], [1, 1]),
    lambda: reference.code_moves([1, 2], [0, 0], [1, 1]),
])
def test_code_moves_reject_garbled_input(bad):
    with pytest.raises(ValueError):
        bad()


def test_checker_rejects_garbled_stream():
    with pytest.raises(ValueError):
        reference.checker_misses(np.array([0, 1, 2, 0, 1, 0, 1, 1, 0]))


@pytest.mark.parametrize("lead", [0, 2, 5])
def test_bit_lag_known_answer(lead):
    sent = np.concatenate([np.ones(reference.LEAD, np.uint8), prbs7(200, seed=0x5A)])
    assert reference.bit_lag(Ahead(lead), sent, 10, seed=1) == -lead
    assert reference.bit_lag(Parity(), sent, 10, seed=1) is None


def test_widest_run_both_orders():
    flags = [0, 1, 1, 0, 1, 1, 1, 0]
    assert reference.widest_run(flags) == (4, 6)
    assert reference.widest_run(flags[::-1]) == (1, 3)
    assert reference.widest_run(flags, around=2) == (1, 2)
    assert reference.widest_run([1, 1, 0, 1, 1]) == (0, 1)
    assert reference.widest_run([0, 0]) is None
    assert reference.centre((4, 7)) == 5.5


def test_slot_passes_at_a_lag():
    sent = prbs7(300, seed=0x45)
    decided = np.concatenate([sent[3:], np.zeros(3, np.uint8)])
    assert reference.slot_passes(sent, decided, 40, 0) and reference.slot_passes(sent, decided, 40, 1)
    decided[101] ^= 1
    assert reference.slot_passes(sent, decided, 40, 0) and not reference.slot_passes(sent, decided, 40, 1)


# ---------------------------------------------------------------------------
# verdicts written by the cases and read by the bench
# ---------------------------------------------------------------------------
GOOD = """case nominal_byte pass 8 lanes centred
figure lanes_checked 8

case error_bursts miss ERR_COUNT [3] against [4]
"""


def test_results_parse_known_answer():
    cases, figures = results.parse(GOOD)
    assert cases == {"nominal_byte": (True, "8 lanes centred"), "error_bursts": (False, "ERR_COUNT [3] against [4]")}
    assert figures == {"lanes_checked": 8}
    assert results.parse(results.case_line("x_1", False, "a\nb")) == ({"x_1": (False, "a b")}, {})


@pytest.mark.parametrize("text", [
    GOOD + "case nominal_byte pass again\n",
    GOOD + "figure lanes_checked 7\n",
    "case nominal_byte passed\n",
    "figure lanes_checked 8.5\n",
    "lanes_checked = 8\n",
    "case Nominal pass\n",
    "case nominal_byte pass 8 lanes\ncase truncated_li",
])
def test_results_garbled_fails(text):
    with pytest.raises(ValueError):
        results.parse(text)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read(tmp_path / "cases.txt")
    with pytest.raises(ValueError):
        results.case_line("bad name", True)


def all_pass():
    return {name: (True, "") for name in plan.CASES}


def test_summary_counts_misses_and_lanes():
    bench = load_bench()
    xunit = {test: True for test in plan.TESTS}
    failures, lanes, lines = bench.summary(all_pass(), {"lanes_checked": 8}, xunit)
    assert (failures, lanes, len(lines)) == (0, 8, len(plan.CASES))
    verdicts = all_pass()
    verdicts["supply_step"] = (False, "codes off centre")
    del verdicts["bit_slips"]
    failures, lanes, lines = bench.summary(verdicts, {}, xunit)
    assert (failures, lanes) == (2, 0)
    assert "case supply_step: miss, codes off centre" in lines and "case nominal_byte: pass" in lines


def test_summary_test_that_did_not_run_misses_its_cases():
    bench = load_bench()
    xunit = {test: True for test in plan.TESTS if test != "run_stuck"}
    failures, _, _ = bench.summary(all_pass(), {}, xunit)
    assert failures == len(plan.TESTS["run_stuck"])


def test_summary_unknown_case_fails():
    bench = load_bench()
    verdicts = all_pass()
    verdicts["made_up"] = (True, "")
    with pytest.raises(ValueError):
        bench.summary(verdicts, {}, {test: True for test in plan.TESTS})


# ---------------------------------------------------------------------------
# runner read-outs
# ---------------------------------------------------------------------------
XUNIT = """<testsuites><testsuite name="all" tests="3" failures="1">
<testcase name="run_a" classname="logic_cases"/>
<testcase name="run_b" classname="logic_cases"><failure message="x"/></testcase>
<testcase name="run_c" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>"""


def test_xunit_verdicts(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XUNIT)
    assert runner.xunit_verdicts(path) == {"run_a": True, "run_b": False, "run_c": False}
    path.write_text(XUNIT[:60])
    with pytest.raises(Exception):
        runner.xunit_verdicts(path)


def test_rtl_sources_missing_list_or_file(tmp_path):
    with pytest.raises(runner.RunFailure):
        runner.rtl_sources(tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/files.f").write_text("rtl/a.sv\nrtl/b.sv\n")
    (tmp_path / "rtl/a.sv").write_text("module a; endmodule\n")
    with pytest.raises(runner.RunFailure):
        runner.rtl_sources(tmp_path)
    (tmp_path / "rtl/b.sv").write_text("module b; endmodule\n")
    assert [p.name for p in runner.rtl_sources(tmp_path)] == ["a.sv", "b.sv", "logic_top.sv"]


def test_byte_passes_drift_to_the_model():
    from aldep.lanemodel import Drift

    class Seen(Ahead):
        def decisions(self, bits, *args, drift=None, **kwargs):
            self.drifts = getattr(self, "drifts", []) + [drift]
            return super().decisions(bits, *args, **kwargs)

    model = Seen()
    byte = link.Byte(model, seed=1, batch=2)
    byte.drift = Drift(time_ps=4.0, level_mv=-2.0)
    drive(byte, 5)
    assert model.drifts and all(drift == Drift(4.0, -2.0) for drift in model.drifts)


class Window:
    """Slicers pass between two thresholds, whatever the delay."""

    memory = 4
    step = 0.0033

    def __init__(self, low, high):
        self.low, self.high = low, high

    def vref(self, code):
        if not 0 <= code < 64:
            raise ValueError(code)
        return 0.42 + self.step * code

    def decisions(self, bits, vref_e, vref_o, delay, rng, offset_e=0.0, offset_o=0.0, drift=None):
        bits = np.asarray(bits, dtype=np.uint8).copy()
        for parity, (code, offset) in enumerate(((vref_e, offset_e), (vref_o, offset_o))):
            if not self.low < self.vref(code) + offset < self.high:
                bits[parity::2] = 1
        return bits


@pytest.mark.parametrize("offsets, even, odd", [
    ((0.0, 0.0), (20, 40), (20, 40)),
    ((-0.0495, 0.0), (35, 55), (20, 40)),
    ((0.0, 0.0495), (20, 40), (5, 25)),
    ((0.0, 0.099), (20, 40), (-10, 10)),
    ((-0.099, 0.0), (50, 70), (20, 40)),
])
def test_vref_runs_follow_the_eye_past_the_ladder(offsets, even, odd):
    model = Window(0.42 + 0.0033 * 19.5, 0.42 + 0.0033 * 40.5)
    sent = np.concatenate([np.ones(reference.LEAD, np.uint8), prbs7(200, seed=0x45)])
    assert reference.vref_runs(model, sent, 10, offsets, seed=1) == (even, odd)


# ---------------------------------------------------------------------------
# the groups of tests that run side by side
# ---------------------------------------------------------------------------
def test_groups_hold_every_test_once():
    bench = load_bench()
    bench.check_groups(plan.GROUPS, plan.TESTS)


@pytest.mark.parametrize("groups", [
    [["run_nominal"]],
    plan.GROUPS + [["run_nominal"]],
    plan.GROUPS + [["run_unknown"]],
    [],
])
def test_groups_reject_missing_repeated_or_unknown_tests(groups):
    with pytest.raises(ValueError):
        load_bench().check_groups(groups, plan.TESTS)


# ---------------------------------------------------------------------------
# parameter files the cases read
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_parameter_files_say_how_they_were_made(corner):
    from aldep.lanemodel import LaneModel
    path = ROOT / f"tests/cases/lane_model_{corner}.json"
    first = path.read_text().splitlines()[0]
    assert f"lane model parameters at {corner}," in first and "benches/model.py" in first
    assert f"--corner {corner}" in first
    model = LaneModel.load(path)
    assert model.worst_offset != 0.0



def test_noise_case_file_says_how_it_was_made():
    from aldep.lanemodel import LaneModel
    path = ROOT / plan.NOISE_PARAMS
    first = path.read_text().splitlines()[0]
    assert first.startswith('{"about": "lane model parameters at ss ') and "benches/model.py" in first
    assert "lane --corner ss" in first
    assert json.loads(path.read_text())["corner"] == "ss"
    model = LaneModel.load(path)
    assert model.noise > 2 * 1.5e-3
    assert model.worst_offset != 0.0
