# -----------------------------------------------------------------------------
# test_driver_bench.py  Measurements of the driver bench
# -----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "driver.py"
spec = importlib.util.spec_from_file_location("driver_bench", BENCH)
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)

BenchError = driver.BenchError


# -----------------------------------------------------------------------------
# calibration search
# -----------------------------------------------------------------------------
def linear_table():
    # 2 mV a code from 100 mV
    return 0.100 + 0.002 * np.arange(128)


def test_search_rounds_to_nearer_code():
    swing = linear_table()
    assert driver.calibration_code(swing, 0.2012) == 51
    assert driver.calibration_code(swing, 0.2008) == 50
    assert driver.calibration_code(swing, 0.2000) == 50


def test_search_stops_at_range_ends():
    swing = linear_table()
    assert driver.calibration_code(swing, 0.050) == 0
    assert driver.calibration_code(swing, 0.500) == 127


def test_search_matches_nearest_on_uneven_table():
    # steps that shrink toward the top, as the pull-down's do
    codes = np.arange(128)
    swing = 0.120 + 0.0025 * codes - 0.000006 * codes ** 2
    rng = np.random.default_rng(7)
    for target in rng.uniform(swing[0], swing[-1], 200):
        nearest = int(np.argmin(np.abs(swing - target)))
        assert driver.calibration_code(swing, target) == nearest


def test_search_rejects_bad_tables():
    with pytest.raises(BenchError):
        driver.calibration_code(linear_table()[:100], 0.2)
    swing = linear_table()
    swing[40] = math.nan
    with pytest.raises(BenchError):
        driver.calibration_code(swing, 0.2)
    with pytest.raises(BenchError):
        driver.calibration_code(linear_table(), math.nan)
    with pytest.raises(BenchError):
        driver.calibration_code(linear_table()[::-1], 0.2)


# -----------------------------------------------------------------------------
# steps, output resistance, capacitance
# -----------------------------------------------------------------------------
def test_code_steps_pick_extremes_in_either_order():
    base = 1e-3 + 50e-6 * np.arange(128)
    wide_early = base.copy()
    wide_early[10:] += 20e-6          # step 9 to 10 is 70 uA
    wide_early[100:] -= 30e-6         # step 99 to 100 is 20 uA
    wide_late = base.copy()
    wide_late[10:] -= 30e-6
    wide_late[100:] += 20e-6
    for current in (wide_early, wide_late):
        smallest, largest = driver.code_steps(current, 5e-3)
        assert smallest == pytest.approx(0.4)
        assert largest == pytest.approx(1.4)


def test_code_steps_keep_sign_of_falling_step():
    current = 1e-3 + 50e-6 * np.arange(128)
    current[64:] -= 100e-6
    smallest, _ = driver.code_steps(current, 5e-3)
    assert smallest == pytest.approx(-1.0)


def test_code_steps_reject_bad_input():
    with pytest.raises(BenchError):
        driver.code_steps(np.ones(127), 5e-3)
    with pytest.raises(BenchError):
        driver.code_steps(np.ones(128), 0.0)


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


def test_code_table_needs_every_code():
    full = "".join(f"code_row {k} {0.6 - 0.002 * k} {1e-3 + 5e-5 * k}\n" for k in range(128))
    pad, current = driver.read_code_table(full)
    assert pad[127] == pytest.approx(0.6 - 0.254)
    assert current[0] == pytest.approx(1e-3)
    short = "".join(f"code_row {k} 0.5 0.001\n" for k in range(127))
    with pytest.raises(BenchError):
        driver.read_code_table(short)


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
