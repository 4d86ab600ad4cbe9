# -----------------------------------------------------------------------------
# test_ser_bench.py   Measurements of the serialiser bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ser.py"
spec = importlib.util.spec_from_file_location("ser_bench", BENCH)
ser = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ser)

BenchError = ser.BenchError
UI = 78.125e-12
VDD = 0.7
OPENING = 200e-12
BITS = ser.serial_bits(ser.WORDS)


# -----------------------------------------------------------------------------
# synthetic serialiser output
# -----------------------------------------------------------------------------
def stream(bits, tcq, even_late=0.0, edge=10e-12, step=0.25e-12, tail=2, fall=None):
    """q with a linear edge of width edge (fall for falling edges, if given)
    centred tcq after each bit opens; edges that open even bits come
    even_late later."""
    time = np.arange(0, OPENING + (len(bits) + tail) * UI, step)
    q = np.full(time.size, VDD * bits[0], dtype=float)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = OPENING + n * UI + tcq + (even_late if n % 2 == 0 else 0.0)
        target = VDD * bits[n]
        width = edge if bits[n] or fall is None else fall
        ramp = np.clip((time - centre) / width + 0.5, 0, 1)
        after = time >= centre - width / 2
        q[after] = VDD * bits[n - 1] + (target - VDD * bits[n - 1]) * ramp[after]
    return time, q


def test_word_pattern_toggles_every_input():
    words = np.array(ser.WORDS)
    assert np.all(words[1:] != words[:-1])
    opens = [n for n in range(8, BITS.size) if BITS[n] != BITS[n - 1]]
    assert any(n % 2 == 0 for n in opens) and any(n % 2 for n in opens)


def test_clean_stream_reads_back():
    time, q = stream(BITS, 40e-12)
    result = ser.measure_serial(time, q, VDD, BITS, OPENING, 8)
    assert result.tcq == pytest.approx(40e-12, abs=0.1e-12)
    assert result.dcd == pytest.approx(0.0, abs=0.05e-12)
    assert result.errors == 0 and result.edges_missing == 0
    assert result.bits == 16
    assert result.passes()


def test_duty_cycle_distortion_is_twice_the_shift_either_way():
    for late, expected in ((1.5e-12, 3e-12), (-0.6e-12, 1.2e-12)):
        time, q = stream(BITS, 40e-12, even_late=late)
        result = ser.measure_serial(time, q, VDD, BITS, OPENING, 8)
        assert result.dcd == pytest.approx(expected, abs=0.05e-12)
    time, q = stream(BITS, 40e-12, even_late=1.5e-12)
    assert not ser.measure_serial(time, q, VDD, BITS, OPENING, 8).passes()


def test_swapped_bits_are_errors():
    wrong = BITS.copy()
    wrong[[12, 13]] = wrong[[13, 12]]
    assert wrong[12] != BITS[12]
    time, q = stream(wrong, 40e-12)
    result = ser.measure_serial(time, q, VDD, BITS, OPENING, 8)
    assert result.errors == 2
    assert not result.passes()


def test_inverted_stream_fails_every_bit():
    time, q = stream(1 - BITS, 40e-12)
    result = ser.measure_serial(time, q, VDD, BITS, OPENING, 8)
    assert result.errors == 16
    assert result.edges_missing > 0


def test_glitch_counts_as_an_extra_edge():
    time, q = stream(BITS, 40e-12)
    high = int(np.flatnonzero(BITS[8:] == 1)[0]) + 8
    centre = OPENING + (high + 0.4) * UI + 40e-12
    q[(time > centre) & (time < centre + 4e-12)] = 0.0
    result = ser.measure_serial(time, q, VDD, BITS, OPENING, 8)
    assert result.edges_missing == 2
    assert not result.passes()


def test_short_or_bad_input_fails():
    time, q = stream(BITS, 40e-12, tail=0)
    with pytest.raises(BenchError):
        ser.measure_serial(time[: time.size // 2], q[: time.size // 2], VDD, BITS, OPENING, 8)
    with pytest.raises(BenchError):
        ser.measure_serial(time, q, VDD, BITS, OPENING, 0)
    with pytest.raises(BenchError):
        ser.measure_serial(time, q, VDD, [0] * 8 + [1] * 16, OPENING, 8)
    with pytest.raises(BenchError):
        ser.serial_bits([[0, 1, 0]])


# -----------------------------------------------------------------------------
# window search
# -----------------------------------------------------------------------------
def searcher(limits):
    """passes() of a tree whose windows end at limits, with its call log."""
    calls = []

    def passes(skews):
        calls.append(dict(skews))
        return all(skew <= limits[window] for window, skew in skews.items())
    return passes, calls


def test_windows_that_pass_together_take_one_run_a_point():
    passes, calls = searcher({"b": 100, "c": 50})
    reached = ser.search_windows({"b": (78, 94), "c": (39, 47)}, passes)
    assert reached == {"b": 94, "c": 47}
    assert calls == [{"b": 78, "c": 39}, {"b": 94, "c": 47}]


@pytest.mark.parametrize("limits, expected", [
    ({"b": 80, "c": 50}, {"b": 78, "c": 47}),
    ({"b": 100, "c": 40}, {"b": 94, "c": 39}),
])
def test_a_failing_window_is_found_alone_in_either_order(limits, expected):
    passes, calls = searcher(limits)
    assert ser.search_windows({"b": (78, 94), "c": (39, 47)}, passes) == expected
    assert {"b": 94} in calls and {"c": 47} in calls


def test_a_window_failing_at_its_first_point_reads_zero():
    passes, calls = searcher({"b": 100, "c": 30})
    assert ser.search_windows({"b": (78, 94), "c": (39, 47)}, passes) == {"b": 94, "c": 0.0}
    assert calls[-1] == {"b": 94}


def test_drive_pins_order_half_step_first():
    assert ser.drive_pins(1).split() == ["vdd"] + ["0"] * 7
    assert ser.drive_pins(112).split() == ["0", "0", "0", "0", "vdd", "vdd", "vdd", "0"]


def test_edge_times_of_each_direction():
    time, q = stream(BITS, 40e-12, edge=10e-12, fall=20e-12)
    assert ser.edge_2080(time, q, VDD, True) == pytest.approx(6e-12, abs=0.05e-12)
    assert ser.edge_2080(time, q, VDD, False) == pytest.approx(12e-12, abs=0.05e-12)
    with pytest.raises(BenchError):
        ser.edge_2080(time, np.zeros(time.size), VDD, True)


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
class Corner:
    header = Path("/none/header.spice")
    netlist = Path("/none/cells.spice")


def first_rise(deck, source):
    """Centre of the first rising ramp of a bench source's PWL."""
    line = next(line for line in deck.splitlines() if line.startswith(f"V{source} "))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == "0" and v1 != "0":
            return 0.5 * (t0 + t1)
    raise AssertionError(f"{source} never rises")


def test_deck_skews_stage_b_and_stage_c_clocks():
    deck = ser.ser_deck(Corner(), ser.WORDS, 30e-12, 10e-12, "w.txt")
    assert first_rise(deck, "ck1g6") == pytest.approx(ser.T0, abs=0.01e-12)
    assert first_rise(deck, "ck3g2") == pytest.approx(ser.T0 + 30e-12, abs=0.01e-12)
    assert first_rise(deck, "ck6g4") == pytest.approx(ser.T0 + 40e-12, abs=0.01e-12)
    xdrv = next(line for line in deck.splitlines() if line.startswith("Xdrv"))
    assert xdrv.split()[1:4] == ["q", "qb", "vdd"]
