# -----------------------------------------------------------------------------
# test_strobe_bench.py  Measurements of the strobe bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "strobe.py"
spec = importlib.util.spec_from_file_location("strobe_bench", BENCH)
strobe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strobe)

PS = 1e-12


def square(period, high_time, cycles, step=0.5 * PS, edge=10 * PS, start=100 * PS, vdd=0.7):
    """Clock with linear edges of 0-100% time edge, rising edges centred at start + n * period."""
    t = np.arange(0, start + (cycles + 1) * period, step)
    v = np.zeros_like(t)
    for n in range(cycles):
        rise = start + n * period
        fall = rise + high_time
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((fall - t) / edge + 0.5, 0, 1))
    return t, vdd * v


# -----------------------------------------------------------------------------
# delay table
# -----------------------------------------------------------------------------
def test_table_gives_steps_range_and_insertion():
    delays = (200 + 1.5 * np.arange(128)) * PS
    delays[40:] += 2.0 * PS                       # one step of 3.5 ps
    delays[90:] -= 1.0 * PS                       # one step of 0.5 ps
    figures = strobe.delay_figures(delays)
    assert figures["step_max"] == pytest.approx(3.5 * PS, abs=1e-15)
    assert figures["step_min"] == pytest.approx(0.5 * PS, abs=1e-15)
    assert figures["range"] == pytest.approx((127 * 1.5 + 1.0) * PS, abs=1e-15)
    assert figures["insertion"] == pytest.approx(200 * PS)


def test_largest_and_smallest_step_in_both_orders():
    early = np.cumsum([0, 4.0, 1.0, 1.0, 0.2, 1.0]) * PS
    late = np.cumsum([0, 1.0, 0.2, 1.0, 1.0, 4.0]) * PS
    for delays in (early, late):
        figures = strobe.delay_figures(delays)
        assert figures["step_max"] == pytest.approx(4.0 * PS)
        assert figures["step_min"] == pytest.approx(0.2 * PS)


def test_falling_step_gives_negative_minimum():
    figures = strobe.delay_figures(np.array([100, 101, 100.5, 102]) * PS)
    assert figures["step_min"] == pytest.approx(-0.5 * PS)
    assert figures["range"] == pytest.approx(2.0 * PS)


def test_table_with_missing_code_raises():
    delays = (200 + np.arange(128)) * PS
    delays[77] = np.nan
    with pytest.raises(ValueError):
        strobe.delay_figures(delays)
    with pytest.raises(ValueError):
        strobe.delay_figures(np.array([200 * PS]))


def test_skew_takes_largest_magnitude_of_either_sign():
    assert strobe.worst_skew(np.array([0.5, -2.5, 1.0]) * PS) == pytest.approx(2.5 * PS)
    assert strobe.worst_skew(np.array([-1.0, 0.2, 2.5]) * PS) == pytest.approx(2.5 * PS)
    with pytest.raises(ValueError):
        strobe.worst_skew(np.array([]))
    with pytest.raises(ValueError):
        strobe.worst_skew(np.array([0.1, np.nan]) * PS)


# -----------------------------------------------------------------------------
# code and load changes
# -----------------------------------------------------------------------------
def test_thermometer_pattern():
    assert strobe.control_pattern(0) == [1] * 22
    assert strobe.control_pattern(127) == [0] * 22
    # 37 = 2 rows and 5 columns
    assert strobe.control_pattern(37) == [0, 0, 1, 1, 1, 1, 1] + [0] * 5 + [1] * 10
    with pytest.raises(ValueError):
        strobe.control_pattern(128)


def test_changed_stages():
    assert strobe.changed_stages(4, 5) == [4]
    assert strobe.changed_stages(5, 4) == [4]
    assert strobe.changed_stages(16, 17) == [0]
    assert strobe.changed_stages(15, 16) == list(range(16))
    assert strobe.changed_stages(None, 3) == list(range(16))
    with pytest.raises(ValueError):
        strobe.changed_stages(3, 5)


def test_schedule_holds_ends_and_steps_by_one():
    loads = strobe.schedule()
    codes = [code for _, code in loads]
    assert codes[:3] == [0, 1, 2] and codes[127] == 127 and codes[-1] == strobe.DOWN_TO
    assert all(abs(b - a) == 1 for a, b in zip(codes, codes[1:]))
    cycles = np.diff([cycle for cycle, _ in loads])
    assert cycles[0] == strobe.FIRST_CYCLES and cycles[127] == strobe.UP_CYCLES
    assert strobe.rising_part(loads) == 128


def test_update_windows_group_bursts():
    t = np.arange(0, 2e-9, 1 * PS)
    a = np.where(t > 300 * PS, 0.7, 0.0)
    b = np.where(t > 320 * PS, 0.0, 0.7)
    c = np.where(t > 1000 * PS, 0.7, 0.0)
    windows = strobe.update_windows(t, [a, b, c], 0.7, 78 * PS)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((300 * PS, 320 * PS), abs=1.5 * PS)
    assert windows[1] == pytest.approx((1000 * PS, 1000 * PS), abs=1.5 * PS)


def test_clean_edge_keeps_widest_margin_from_both_loads():
    # edges enter every 156 ps and cross the line in 160 ps
    line_in = np.arange(10) * 156 * PS
    line_out = line_in + 160 * PS
    # the load into the code switches stage 3 and ends at 300 ps; edge n
    # reaches it at 156 n + 40 ps. The load out of it switches stage 4 from
    # 900 ps; edge n reaches that at 156 n + 50 ps. Margins for n = 2..5 are
    # 52, 208, 226 and 70 ps.
    updates = ((290 * PS, 300 * PS), (900 * PS, 910 * PS))
    assert strobe.clean_edge(line_in, line_out, updates, [3], [4], 25 * PS) == 4
    # the same loads in the other order of distance: out of the code earlier
    updates = ((290 * PS, 300 * PS), (700 * PS, 710 * PS))   # margins 52, 208, 26
    assert strobe.clean_edge(line_in, line_out, updates, [3], [4], 25 * PS) == 3
    # no edge clears a load out of the code at 350 ps
    assert strobe.clean_edge(line_in, line_out, ((290 * PS, 300 * PS), (350 * PS, 360 * PS)), [3], [4], 25 * PS) is None
    with pytest.raises(ValueError):
        strobe.clean_edge(line_in, line_out[:-1], updates, [3], [4], 25 * PS)


# -----------------------------------------------------------------------------
# edges and pulses
# -----------------------------------------------------------------------------
def test_full_swings_count_and_time_edges():
    t, v = square(156.25 * PS, 78.125 * PS, 6)
    rises, falls = strobe.full_swings(t, v, 0.14, 0.56)
    assert len(rises) == 6 and len(falls) == 6
    assert rises[2] == pytest.approx(100 * PS + 2 * 156.25 * PS, abs=0.3 * PS)
    assert falls[0] == pytest.approx(100 * PS + 78.125 * PS, abs=0.3 * PS)


def test_runt_pulse_is_not_an_edge():
    t, v = square(156.25 * PS, 78.125 * PS, 6)
    v = v.copy()
    runt = (t > 400 * PS) & (t < 500 * PS)
    v[runt] = np.minimum(v[runt], 0.45)           # third pulse never reaches 80%
    rises, _ = strobe.full_swings(t, v, 0.14, 0.56)
    assert len(rises) == 5


def test_full_swings_refuse_garbled_input():
    t, v = square(156.25 * PS, 78.125 * PS, 3)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        strobe.full_swings(t, bad, 0.14, 0.56)
    with pytest.raises(ValueError):
        strobe.full_swings(t, v[:-1], 0.14, 0.56)
    with pytest.raises(ValueError):
        strobe.full_swings(t, v, 0.56, 0.14)


def test_transition_time_is_ten_to_ninety():
    # linear 0-100% edges of 20 ps: 16 ps from 10% to 90%
    t, v = square(156.25 * PS, 78.125 * PS, 4, edge=20 * PS)
    times = strobe.transition_times(t, v, 0.7)
    assert times.size == 8
    assert np.allclose(times, 16 * PS, atol=0.2 * PS)


def test_duty_error_of_either_sign():
    t, v = square(156.25 * PS, 78.125 * PS + 3 * PS, 6)
    rises, falls = strobe.full_swings(t, v, 0.14, 0.56)
    assert strobe.duty_error(rises, falls, 156.25 * PS) == pytest.approx(3 * PS, abs=0.3 * PS)
    t, v = square(156.25 * PS, 78.125 * PS - 2 * PS, 6)
    rises, falls = strobe.full_swings(t, v, 0.14, 0.56)
    assert strobe.duty_error(rises, falls, 156.25 * PS) == pytest.approx(2 * PS, abs=0.3 * PS)
    with pytest.raises(ValueError):
        strobe.duty_error(np.array([]), falls, 156.25 * PS)


def test_charge_of_a_known_pulse():
    t = np.arange(0, 1e-9, 0.5 * PS)
    current = np.where((t > 200 * PS) & (t < 220 * PS), 35e-6, 0.0)   # 0.7 fC
    q = strobe.charge_per_step(t, current, [210 * PS], 40 * PS, 60 * PS)
    assert q == pytest.approx(0.7e-15, rel=0.05)
    with pytest.raises(ValueError):
        strobe.charge_per_step(t, current, [], 40 * PS, 60 * PS)


def test_code_pins_refuse_crowded_changes():
    with pytest.raises(ValueError):
        strobe.step_pwl([(1e-9, 1), (1.01e-9, 0)])
    text = strobe.step_pwl([(1e-9, 1), (2e-9, 0)])
    assert text.split()[2:4] == ["9.875000e-10", "0"]
