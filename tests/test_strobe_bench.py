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
    assert figures["insertion"] == pytest.approx(200 * PS, abs=1e-15)


def test_largest_and_smallest_step_in_both_orders():
    early = np.cumsum([0, 4.0, 1.0, 1.0, 0.2, 1.0]) * PS
    late = np.cumsum([0, 1.0, 0.2, 1.0, 1.0, 4.0]) * PS
    for delays in (early, late):
        figures = strobe.delay_figures(delays)
        assert figures["step_max"] == pytest.approx(4.0 * PS, abs=1e-15)
        assert figures["step_min"] == pytest.approx(0.2 * PS, abs=1e-15)


def test_falling_step_gives_negative_minimum():
    figures = strobe.delay_figures(np.array([100, 101, 100.5, 102]) * PS)
    assert figures["step_min"] == pytest.approx(-0.5 * PS, abs=1e-15)
    assert figures["range"] == pytest.approx(2.0 * PS, abs=1e-15)


def test_table_with_missing_code_raises():
    delays = (200 + np.arange(128)) * PS
    delays[77] = np.nan
    with pytest.raises(ValueError):
        strobe.delay_figures(delays)
    with pytest.raises(ValueError):
        strobe.delay_figures(np.array([200 * PS]))


def test_skew_pairs_each_code_with_its_own_edges():
    # clk_e rises every period from 300 ps; clk_o half a period later, with
    # its own skew per edge: edge n of clk_o is skew[n] late
    pin_e = 300 * PS + np.arange(12) * strobe.PERIOD
    skew = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]) * PS
    pin_o = pin_e + strobe.UI + skew
    pin_e = pin_e + np.array([0, 0, 0, -2.0, 0, 0, 0, 0, 0, 0, 0, 0]) * PS   # even edge 3 is 2 ps early
    # code 0 measured on even edge 3 and odd edge 5, code 1 on even 7 and odd 6
    got = strobe.phase_skew(pin_e, pin_o, [3, 7], [5, 6])
    assert got == pytest.approx(np.array([0.6 + 2.0, 0.7]) * PS, abs=1e-16)
    # the indices of the other phase, or the phases swapped, give other values
    assert not np.allclose(strobe.phase_skew(pin_e, pin_o, [5, 6], [3, 7]), got, atol=0.05 * PS)
    assert not np.allclose(strobe.phase_skew(pin_o, pin_e, [3, 7], [5, 6]), got, atol=0.05 * PS)
    with pytest.raises(ValueError):
        strobe.phase_skew(pin_e, pin_o, [3, 7], [5])


def test_skew_takes_largest_magnitude_of_either_sign():
    assert strobe.worst_skew(np.array([0.5, -2.5, 1.0]) * PS) == pytest.approx(2.5 * PS, abs=1e-15)
    assert strobe.worst_skew(np.array([-1.0, 0.2, 2.5]) * PS) == pytest.approx(2.5 * PS, abs=1e-15)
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
    # a jump within a row changes the columns between, across a row every stage
    assert strobe.changed_stages(35, 39) == [3, 4, 5, 6]
    assert strobe.changed_stages(39, 35) == [3, 4, 5, 6]
    assert strobe.changed_stages(8, 24) == list(range(16))
    with pytest.raises(ValueError):
        strobe.changed_stages(5, 5)
    with pytest.raises(ValueError):
        strobe.changed_stages(127, 128)


def test_table_schedule_holds_chosen_codes_and_jumps_by_sixteen():
    loads, held = strobe.table_schedule([127, 0, 8])
    codes = [code for _, code in loads]
    assert [codes[k] for k in held] == [0, 8, 127]
    assert codes[-1] == 126                       # closes the last window
    assert all(0 < abs(b - a) <= strobe.JUMP for a, b in zip(codes, codes[1:]))
    spacing = np.diff([cycle for cycle, _ in loads])
    for k in range(len(loads) - 1):
        assert spacing[k] == (strobe.HOLD_CYCLES if k in held else 1)
    assert strobe.rising_part(loads) == len(loads) - 1
    loads, held = strobe.table_schedule([0])
    assert [code for _, code in loads] == [0, 1] and held == [0]
    with pytest.raises(ValueError):
        strobe.table_schedule([])
    with pytest.raises(ValueError):
        strobe.table_schedule([3, 128])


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
    assert q == pytest.approx(0.7e-15, rel=0.05, abs=0)
    with pytest.raises(ValueError):
        strobe.charge_per_step(t, current, [], 40 * PS, 60 * PS)


def test_code_pins_refuse_crowded_changes():
    with pytest.raises(ValueError):
        strobe.step_pwl([(1e-9, 1), (1.01e-9, 0)])
    text = strobe.step_pwl([(1e-9, 1), (2e-9, 0)])
    assert text.split()[2:4] == ["9.875000e-10", "0"]


def test_pulse_errors_count_lost_and_added_pulses():
    period = strobe.PERIOD
    clean = 500 * PS + np.arange(20) * period + 0.3 * PS * np.arange(20)   # delay drifts slowly
    assert strobe.pulse_errors(clean, 20, period) == 0
    lost = np.delete(clean, 7)
    assert strobe.pulse_errors(lost, 20, period) == 1
    added = np.sort(np.append(clean, clean[11] + 0.4 * period))
    assert strobe.pulse_errors(added, 20, period) == 1
    added_late = np.sort(np.append(clean, clean[11] + 0.6 * period))
    assert strobe.pulse_errors(added_late, 20, period) == 1
    # a lost and an added pulse leave the count right and still count twice
    both = np.sort(np.append(np.delete(clean, 4), clean[15] + 0.5 * period))
    assert both.size == 20
    assert strobe.pulse_errors(both, 20, period) == 2
    assert strobe.pulse_errors(clean[:-1], 20, period) == 1
    assert strobe.pulse_errors(np.array([]), 20, period) == 20


def test_divider_errors_count_lost_and_added_edges():
    period = strobe.PERIOD
    clock = 500 * PS + np.arange(16) * period
    divider = clock + 25 * PS                     # one toggle after every rising edge
    assert strobe.divider_errors(clock, divider, period) == 0
    assert strobe.divider_errors(clock, np.delete(divider, 9), period) == 1
    assert strobe.divider_errors(clock, np.sort(np.append(divider, clock[4] + 60 * PS)), period) == 1
    # one lost and one added divider edge: the number of edges is right
    both = np.sort(np.append(np.delete(divider, 3), clock[12] + 70 * PS))
    assert both.size == divider.size
    assert strobe.divider_errors(clock, both, period) == 2
    assert strobe.divider_errors(clock, np.append(divider, clock[0] - 30 * PS), period) == 1
    with pytest.raises(ValueError):
        strobe.divider_errors(np.array([]), divider, period)


# -----------------------------------------------------------------------------
# lane load and stage tails
# -----------------------------------------------------------------------------
def test_clock_load_of_a_known_capacitance():
    # 2 fF charged by the clock: i = C dv/dt
    t, v = square(strobe.PERIOD, strobe.UI, 8, step=0.25 * PS, edge=20 * PS)
    current = 2e-15 * np.gradient(v, t)
    assert strobe.clock_load(t, v, current, 0.7, 2) == pytest.approx(2e-15, rel=0.02, abs=0)
    # a larger charge on one kind of edge wins, in either order
    rising = current * np.where(current > 0, 1.5, 1.0)
    falling = current * np.where(current < 0, 1.5, 1.0)
    assert strobe.clock_load(t, v, rising, 0.7, 2) == pytest.approx(3e-15, rel=0.02, abs=0)
    assert strobe.clock_load(t, v, falling, 0.7, 2) == pytest.approx(3e-15, rel=0.02, abs=0)
    with pytest.raises(ValueError):
        strobe.clock_load(t, v, current, 0.7, 8)


def stage_node(peaks, troughs, step=0.5 * PS):
    """A node whose k-th high phase flattens at peaks[k] and k-th low phase at troughs[k]."""
    times, levels = [0.0], [troughs[0]]
    for k, (peak, trough) in enumerate(zip(peaks, troughs)):
        start = 100 * PS + k * strobe.PERIOD
        times += [start, start + 20 * PS, start + strobe.UI, start + strobe.UI + 20 * PS]
        levels += [levels[-1], peak, peak, trough]
    t = np.arange(0, times[-1] + strobe.UI, step)
    return t, np.interp(t, times, levels)


def test_tail_shortfall_takes_worst_phase_in_either_order():
    vdd = 0.7
    for peaks, troughs in (([0.69, 0.68, 0.695, 0.69], [0.005, 0.002, 0.0, 0.0]),
                           ([0.695, 0.69, 0.69, 0.68], [0.0, 0.0, 0.002, 0.005])):
        t, v = stage_node(peaks + [0.7], troughs + [0.0])
        high, low = strobe.tail_shortfall(t, v, vdd, 0, t[-1])
        assert high == pytest.approx(0.020, abs=0.5e-3)
        assert low == pytest.approx(0.005, abs=0.5e-3)
    # only phases that begin in the window count
    t, v = stage_node([0.6, 0.695, 0.695, 0.695, 0.7], [0.0] * 5)
    assert strobe.tail_shortfall(t, v, vdd, 200 * PS, t[-1])[0] < 0.006
    with pytest.raises(ValueError):
        strobe.tail_shortfall(t, v, vdd, t[-1] - PS, t[-1])


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
class Corner:
    header = Path("/nowhere/header.spice")
    netlist = Path("/nowhere/cells.spice")
    folder = Path("/nowhere")
    vdd = 0.7


def test_spine_carries_the_measured_lane_load():
    lines, far_e, far_o = strobe.byte_load()
    loads = [line for line in lines if line.startswith("Cl_")]
    assert len(loads) == 2 * strobe.LANES
    assert all(line.split()[-1] == f"{strobe.LANE_CLOCK_FF:g}f" for line in loads)
    assert far_e == "e_a3" and far_o == "o_a3"


def test_lane_load_deck_senses_each_phase_at_the_lane():
    deck = strobe.lane_load_deck(Corner())
    assert "Vsense_e cke clk_e 0" in deck and "Vsense_o cko clk_o 0" in deck
    assert "xse dq vref clk_e se seb vdd 0 slicer" in deck
    assert "xso dq vref clk_o so sob vdd 0 slicer" in deck
    assert "xdes se so clk_e clk_o" in deck


def test_delay_table_needs_pins_with_its_own_load():
    with pytest.raises(ValueError):
        strobe.delay_table(Corner(), codes=[0, 1], pins=("a", "b"))
    with pytest.raises(ValueError):
        strobe.delay_table(Corner(), codes=[0, 1], load_lines=["Cx clk_e 0 1f"])
