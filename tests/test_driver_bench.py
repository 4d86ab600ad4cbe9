# -----------------------------------------------------------------------------
# test_driver_bench.py  Measurements of the driver bench
# -----------------------------------------------------------------------------
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "driver.py"
spec = importlib.util.spec_from_file_location("driver_bench", BENCH)
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)

BenchError = driver.BenchError


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# -----------------------------------------------------------------------------
# code pins
# -----------------------------------------------------------------------------
def test_code_pins_put_the_half_step_first():
    assert driver.code_pins(1) == "vdd 0 0 0 0 0 0 0"
    assert driver.code_pins(2) == "0 vdd 0 0 0 0 0 0"
    # ch low, c0 and c6 high
    assert driver.code_pins(130) == "0 vdd 0 0 0 0 0 vdd"
    assert driver.code_pins(254).split() == ["0"] + ["vdd"] * 7


def test_code_pins_reject_codes_out_of_range():
    for code in (-1, 256):
        with pytest.raises(BenchError):
            driver.code_pins(code)


# -----------------------------------------------------------------------------
# calibration loop (swing_cal in Icarus)
# -----------------------------------------------------------------------------
def linear_above_tap(crossing):
    """zq minus the tap, 1 mV a half step, zero at a known replica code."""
    return 1e-3 * (crossing - np.arange(256))


@needs_icarus
def test_loop_finds_nearest_code_of_a_linear_table(tmp_path):
    for crossing, code in ((100.4, 100), (101.6, 102), (57.2, 58), (57.0, 56)):
        result = driver.run_loop(linear_above_tap(crossing), [(0.0, 0.0)], tmp_path)[0]
        assert result["code"] == code, crossing
        assert not (result["flag_low"] or result["flag_high"] or result["timed_out"])


@needs_icarus
def test_loop_cancels_offsets_of_either_sign(tmp_path):
    rng = np.random.default_rng(5)
    crossings = rng.uniform(20, 230, 6)
    offsets = [-9.3e-3, -2.2e-3, 0.7e-3, 4.1e-3, 12.5e-3]
    for crossing in crossings:
        thresholds = [(offset, -offset) for offset in offsets]
        results = driver.run_loop(linear_above_tap(crossing), thresholds, tmp_path)
        for offset, result in zip(offsets, results):
            # each search rounds to nearest, so the sum lies within a half step of the crossing
            assert abs(result["code"] - crossing) <= 1.0, (crossing, offset)
            # the two searches move apart by the offset, 1 mV a half step
            assert result["second"] - result["first"] == pytest.approx(1e3 * offset, abs=1.01)


@needs_icarus
def test_loop_offset_without_swap_would_move_the_code(tmp_path):
    # a threshold that does not change sign with the swap moves the result
    result = driver.run_loop(linear_above_tap(120.0), [(6e-3, 6e-3)], tmp_path)[0]
    assert result["code"] == 114


@needs_icarus
def test_loop_flags_range_ends(tmp_path):
    low = driver.run_loop(linear_above_tap(-5.0), [(0.0, 0.0)], tmp_path)[0]
    assert (low["code"], low["flag_low"], low["flag_high"]) == (0, True, False)
    high = driver.run_loop(linear_above_tap(300.0), [(0.0, 0.0)], tmp_path)[0]
    assert (high["code"], high["flag_low"], high["flag_high"]) == (254, False, True)
    # one search at its end is enough
    one = driver.run_loop(linear_above_tap(2.0), [(3e-3, -3e-3)], tmp_path)[0]
    assert one["flag_low"] and not one["flag_high"]


@needs_icarus
def test_loop_times_out(tmp_path):
    result = driver.run_loop(linear_above_tap(100.0), [(0.0, 0.0)], tmp_path, timeout=50)[0]
    assert result["timed_out"]
    assert result["code"] == 0
    full = driver.run_loop(linear_above_tap(100.0), [(0.0, 0.0)], tmp_path)[0]
    assert not full["timed_out"] and full["cycles"] < 400


@needs_icarus
def test_loop_bench_fails_on_garbled_table(tmp_path):
    good = driver.loop_table(linear_above_tap(100.0), [(0.0, 0.0)])
    for text in (good.replace("seeds 1", "seeds 2"), good.replace("0.000000000e+00 1 0.000000000e+00 0", "x 1 y 0"),
                 good.replace("0.000000000e+00 1 0.000000000e+00 0", "0 2 0 0"),
                 "\n".join(good.splitlines()[:-3]) + "\n", good + "1e-3\n"):
        (tmp_path / "loop_table.txt").write_text(text)
        with pytest.raises(BenchError):
            driver.loop_bench(tmp_path, 1)
    (tmp_path / "loop_table.txt").unlink()
    with pytest.raises(BenchError):
        driver.loop_bench(tmp_path, 1)


def test_loop_table_rejects_bad_input():
    with pytest.raises(BenchError):
        driver.loop_table(np.zeros(128), [(0.0, 0.0)])
    with pytest.raises(BenchError):
        driver.loop_table(np.zeros(256), [])
    with pytest.raises(BenchError):
        driver.loop_table(np.zeros(256), [(0.0, math.nan)])
    with pytest.raises(BenchError):
        driver.loop_table(np.full(256, math.inf), [(0.0, 0.0)])


def test_read_loop_checks_its_rows():
    good = "loop_row 0 50 51 101 0 0 0 177\nloop_row 1 49 52 101 0 1 0 177\n"
    results = driver.read_loop(good, 2)
    assert [r["code"] for r in results] == [101, 101]
    assert results[1]["flag_high"] and not results[0]["flag_high"]
    with pytest.raises(BenchError):
        driver.read_loop(good, 3)
    with pytest.raises(BenchError):
        driver.read_loop("loop_row 0 50 51 100 0 0 0 177\n", 1)
    with pytest.raises(BenchError):
        driver.read_loop("loop_row 0 50 51 101 0 0 0\n", 1)
    with pytest.raises(BenchError):
        driver.read_loop(good + "loop_error garbled code line\n", 2)


# -----------------------------------------------------------------------------
# comparator offset
# -----------------------------------------------------------------------------
def test_threshold_shifts_are_fixed_and_scaled():
    assert np.array_equal(driver.threshold_shifts(1), driver.threshold_shifts(1))
    assert not np.array_equal(driver.threshold_shifts(1), driver.threshold_shifts(2))
    spread = np.std([driver.threshold_shifts(seed) for seed in range(1, 401)])
    assert spread == pytest.approx(3e-3, rel=0.1)


def test_predicted_thresholds_follow_the_stronger_device():
    # a lower threshold on side a (zq with swap 0) keeps the trial at a lower zq
    assert driver.predicted_thresholds((2e-3, 0.0)) == pytest.approx((-2e-3, 2e-3))
    assert driver.predicted_thresholds((0.0, 3e-3)) == pytest.approx((3e-3, -3e-3))


def test_decisions_reject_unresolved_levels():
    assert list(driver.decisions([0.01, 0.69, 0.0], 0.7)) == [0, 1, 0]
    with pytest.raises(BenchError):
        driver.decisions([0.01, 0.35], 0.7)
    with pytest.raises(BenchError):
        driver.decisions([], 0.7)
    with pytest.raises(BenchError):
        driver.decisions([math.nan], 0.7)


def bisect(threshold, window, high_above=1, steps=8):
    low_q = int(window[0] > threshold) if high_above else int(window[0] <= threshold)
    bracket = window
    for _ in range(steps):
        middle = 0.5 * sum(bracket)
        q = int(middle > threshold) if high_above else int(middle <= threshold)
        bracket = driver.halve(bracket, q, low_q)
    return driver.bracket_threshold(bracket, window)


def test_bisection_finds_a_known_threshold_either_sense():
    window = (-5e-3, 5e-3)
    for threshold in (-3.3e-3, 0.4e-3, 4.2e-3):
        for high_above in (1, 0):
            assert bisect(threshold, window, high_above) == pytest.approx(threshold, abs=10e-3 / 256)


def test_bisection_collapses_on_an_unresolved_decision():
    assert driver.halve((-1e-3, 3e-3), None, 0) == (1e-3, 1e-3)
    assert driver.halve((-1e-3, 3e-3), 1, 0) == (-1e-3, 1e-3)
    assert driver.halve((-1e-3, 3e-3), 0, 0) == (1e-3, 3e-3)
    assert driver.halve((-1e-3, 3e-3), 0, 1) == (-1e-3, 1e-3)


def test_flip_sense_needs_a_change_inside_the_window():
    assert driver.flip_sense(0, 1) == 1
    assert driver.flip_sense(1, 0) == 0
    for ends in ((0, 0), (1, 1), (None, 1), (0, None)):
        with pytest.raises(BenchError):
            driver.flip_sense(*ends)
    with pytest.raises(BenchError):
        driver.bracket_threshold((6e-3, 7e-3), (-5e-3, 5e-3))


@needs_icarus
def test_loop_follows_the_measured_q_sense(tmp_path):
    # a comparator whose swap does nothing keeps the trial on q low at every code
    stuck = driver.run_loop(linear_above_tap(110.0), [(0.0, 0.0)], tmp_path, senses=[(1, 1)])[0]
    assert (stuck["first"], stuck["second"], stuck["code"]) == (55, 127, 182)
    assert stuck["flag_high"]
    with pytest.raises(BenchError):
        driver.loop_table(linear_above_tap(110.0), [(0.0, 0.0)], senses=[(1, 2)])


# -----------------------------------------------------------------------------
# swing over the seeds
# -----------------------------------------------------------------------------
def test_swing_extremes_in_either_order():
    assert driver.swing_extremes([0.2492, 0.2311, 0.2688]) == (0.2311, 0.2688)
    assert driver.swing_extremes([0.2688, 0.2311, 0.2492]) == (0.2311, 0.2688)
    with pytest.raises(BenchError):
        driver.swing_extremes([])
    with pytest.raises(BenchError):
        driver.swing_extremes([0.25, math.nan])


# -----------------------------------------------------------------------------
# steps, output resistance, capacitance
# -----------------------------------------------------------------------------
def test_code_steps_pick_extremes_in_either_order():
    base = 1e-3 + 25e-6 * np.arange(255)
    wide_early = base.copy()
    wide_early[10:] += 20e-6          # step 9 to 10 is 45 uA
    wide_early[200:] -= 15e-6         # step 199 to 200 is 10 uA
    wide_late = base.copy()
    wide_late[10:] -= 15e-6
    wide_late[200:] += 20e-6
    for current in (wide_early, wide_late):
        smallest, largest = driver.code_steps(current, 5e-3)
        assert smallest == pytest.approx(0.2)
        assert largest == pytest.approx(0.9)


def test_code_steps_keep_sign_of_falling_step():
    current = 1e-3 + 25e-6 * np.arange(255)
    current[128:] -= 50e-6
    smallest, _ = driver.code_steps(current, 5e-3)
    assert smallest == pytest.approx(-0.5)


def test_code_steps_reject_bad_input():
    with pytest.raises(BenchError):
        driver.code_steps(np.ones(1), 5e-3)
    with pytest.raises(BenchError):
        driver.code_steps(np.ones(255), 0.0)
    current = np.ones(255)
    current[3] = math.nan
    with pytest.raises(BenchError):
        driver.code_steps(current, 5e-3)


def test_output_resistance_known_answer():
    assert driver.output_resistance(0.43, 6.0e-3, 0.47, 6.0e-3 + 0.04 / 250) == pytest.approx(250)


def test_output_resistance_rejects_swapped_or_falling_points():
    with pytest.raises(BenchError):
        driver.output_resistance(0.47, 6.0e-3, 0.43, 5.9e-3)
    with pytest.raises(BenchError):
        driver.output_resistance(0.43, 6.0e-3, 0.47, 5.9e-3)


def test_capacitance_known_answer_and_sign():
    current_imag = -2 * math.pi * 1e9 * 153e-15
    assert driver.capacitance_from_ac(current_imag, 1e9) == pytest.approx(153e-15)
    with pytest.raises(BenchError):
        driver.capacitance_from_ac(-current_imag, 1e9)


# -----------------------------------------------------------------------------
# waveforms
# -----------------------------------------------------------------------------
def ramp_wave(time, events, vdd):
    """Piecewise-linear wave from (start, duration, rising) events, starting low."""
    wave = np.zeros_like(time)
    level = 0.0
    for start, duration, rising in events:
        target = vdd if rising else 0.0
        inside = (time >= start) & (time < start + duration)
        wave[inside] = level + (target - level) * (time[inside] - start) / duration
        wave[time >= start + duration] = target
        level = target
    return wave


def test_transition_times_tell_rise_from_fall():
    time = np.arange(0, 400e-12, 0.1e-12)
    wave = ramp_wave(time, [(50e-12, 20e-12, True), (200e-12, 30e-12, False)], 0.7)
    rise = driver.transition_times(time, wave, 0.07, 0.63, True)
    fall = driver.transition_times(time, wave, 0.07, 0.63, False)
    assert rise == pytest.approx([16e-12], abs=0.05e-12)
    assert fall == pytest.approx([24e-12], abs=0.05e-12)


def timing_case(rise_first):
    vdd = 0.7
    time = np.arange(0, 800e-12, 0.1e-12)
    # d falls at 100 ps and rises at 400 ps
    d = vdd - ramp_wave(time, [(90e-12, 20e-12, True), (390e-12, 20e-12, False)], vdd)
    slow, fast = (25e-12, 15e-12) if rise_first else (15e-12, 25e-12)
    # pd rises 20 ps after d falls and falls 23 ps after d rises
    pd = ramp_wave(time, [(120e-12 - slow / 2, slow, True), (423e-12 - fast / 2, fast, False)], vdd)
    en_dn = ramp_wave(time, [(121e-12 - 5e-12, 10e-12, True), (423e-12 - 5e-12, 10e-12, False)], vdd)
    en_up_b = ramp_wave(time, [(120e-12 - 5e-12, 10e-12, True), (420e-12 - 5e-12, 10e-12, False)], vdd)
    waves = {"d": d, "pd": pd, "en_dn": en_dn, "en_up_b": en_up_b}
    return driver.pd_timing(time, waves, vdd, 2)


@pytest.mark.parametrize("rise_first", [True, False])
def test_pd_timing_known_answer(rise_first):
    timing = timing_case(rise_first)
    assert timing["slowest"] == pytest.approx(20e-12, abs=0.05e-12)
    assert timing["fastest"] == pytest.approx(12e-12, abs=0.05e-12)
    assert timing["delay"] == pytest.approx(21.5e-12, abs=0.05e-12)
    assert timing["dcd"] == pytest.approx(3e-12, abs=0.05e-12)
    assert timing["enable_skew"] == pytest.approx(3e-12, abs=0.05e-12)


def test_pd_timing_rejects_missing_edges():
    vdd = 0.7
    time = np.arange(0, 800e-12, 0.1e-12)
    d = vdd - ramp_wave(time, [(90e-12, 20e-12, True), (390e-12, 20e-12, False)], vdd)
    stuck = np.zeros_like(time)
    waves = {"d": d, "pd": stuck, "en_dn": stuck, "en_up_b": stuck}
    with pytest.raises(BenchError):
        driver.pd_timing(time, waves, vdd, 2)


def test_data_edges_and_source_points():
    assert driver.data_edges([1, 1, 0, 1, 1, 1, 0]) == 3
    points = driver.pwl([0, 1, 1, 0], False).split()
    assert points == ["0.0000p", "0", "78.1250p", "0", "103.1250p", "{vdd}",
                      "234.3750p", "{vdd}", "259.3750p", "0"]
    assert driver.pwl([0, 1], True).split()[1] == "{vdd}"


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def test_rows_read_and_reject_garbage():
    text = "noise\ncode_row 0 0.56 0.0034\nrout_row 0.43 -0.006\n"
    assert driver.read_rows(text, "code_row", 3) == [(0.0, 0.56, 0.0034)]
    with pytest.raises(BenchError):
        driver.read_rows(text, "cap_row", 1)
    with pytest.raises(BenchError):
        driver.read_rows("code_row 0 0.56\n", "code_row", 3)
    with pytest.raises(BenchError):
        driver.read_rows("code_row 0 0.56 abc\n", "code_row", 3)
    with pytest.raises(BenchError):
        driver.read_rows("code_row 0 nan 0.1\n", "code_row", 3)


def table_text(count=256):
    return "".join(f"code_row {k} {0.6 - 0.001 * k} {1e-3 + 2.5e-5 * k} {0.6 - 0.001 * k + 1e-6} 0.4501\n"
                   for k in range(count))


def test_code_table_needs_every_code():
    table = driver.read_code_table(table_text())
    assert table["pad"][255] == pytest.approx(0.6 - 0.255)
    assert table["current"][0] == pytest.approx(1e-3)
    assert table["zq"][10] - table["pad"][10] == pytest.approx(1e-6)
    assert table["tap"][200] == pytest.approx(0.4501)
    with pytest.raises(BenchError):
        driver.read_code_table(table_text(255))
    swapped = table_text().replace("code_row 3 ", "code_row 4 ", 1)
    with pytest.raises(BenchError):
        driver.read_code_table(swapped)
    with pytest.raises(BenchError):
        driver.read_code_table(table_text().replace("0.4501", "0.4501 0.1", 1))


def test_measures_read_and_reject_garbage():
    text = "tap0 = 4.501000e-01\nq0 = 6.99e-01\nnoise line\n"
    assert driver.read_measures(text, ["q0", "tap0"]) == [0.699, 0.4501]
    with pytest.raises(BenchError):
        driver.read_measures(text, ["zq0"])
    with pytest.raises(BenchError):
        driver.read_measures("q0 = 6.99e-01x\n", ["q0"])
    with pytest.raises(BenchError):
        driver.read_measures("q0 = nan\n", ["q0"])


def test_waves_read_and_reject_garbage(tmp_path):
    good = tmp_path / "good.txt"
    rows = "\n".join(f"{k * 1e-12} {0.1 * k} {0.7 - 0.1 * k}" for k in range(12))
    good.write_text("time v(d) v(pd)\n" + rows + "\n")
    time, waves = driver.read_waves(good, ["d", "pd"])
    assert time[-1] == pytest.approx(11e-12)
    assert waves["pd"][0] == pytest.approx(0.7)

    with pytest.raises(BenchError):
        driver.read_waves(tmp_path / "missing.txt", ["d", "pd"])
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("time v(pd) v(d)\n" + rows + "\n")
    with pytest.raises(BenchError):
        driver.read_waves(swapped, ["d", "pd"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(d) v(pd)\n" + rows.replace("0.2", "x") + "\n")
    with pytest.raises(BenchError):
        driver.read_waves(garbled, ["d", "pd"])
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(d) v(pd)\n")
    with pytest.raises(BenchError):
        driver.read_waves(empty, ["d", "pd"])


def test_transient_loads_the_enables_with_both_legs():
    paths = {"header": "header.spice", "netlist": "cells.spice"}
    text = driver.transient_deck(paths, 112, "waves.txt")
    lines = [line.split() for line in text.splitlines()]
    legs = {line[-2]: line for line in lines if line and line[0].startswith("X") and line[-2].startswith("emph_leg")}
    assert legs["emph_leg_dn"][-1] == legs["emph_leg_up"][-1] == "wire=1"
    assert legs["emph_leg_dn"][2:4] == ["en_dn", "t_dn"]
    assert legs["emph_leg_up"][2:4] == ["en_up_b", "t_up"]
    assert any(line[-1] == "dev_ref" for line in lines if line)
    fixed = [line for line in lines if line and line[0].startswith("C") and line[1] in ("en_dn", "en_up_b")]
    assert all("cfac" in line[-1] for line in fixed)
