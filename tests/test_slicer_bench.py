# -----------------------------------------------------------------------------
# test_slicer_bench.py  Measurements of the slicer offset bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "slicer.py"
spec = importlib.util.spec_from_file_location("slicer_bench", BENCH)
slicer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer)


# -----------------------------------------------------------------------------
# mismatch draw and trim
# -----------------------------------------------------------------------------
def test_shifts_repeat_per_seed():
    first = slicer.threshold_shifts(7)
    assert np.array_equal(first, slicer.threshold_shifts(7))
    assert not np.array_equal(first, slicer.threshold_shifts(8))
    assert first.shape == (2,)


def test_shifts_have_twelve_millivolt_sigma():
    draws = np.concatenate([slicer.threshold_shifts(seed) for seed in range(3000)])
    assert abs(np.mean(draws)) < 0.6e-3
    assert np.std(draws) == pytest.approx(12e-3, rel=0.05)


def test_trim_moves_vref_against_the_offset():
    # 3.333 mV steps at 0.7 V
    assert slicer.trim_code(+10.0e-3, 0.7) == 43
    assert slicer.trim_code(-10.0e-3, 0.7) == 49
    assert slicer.trim_code(+1.6e-3, 0.7) == 46
    assert slicer.trim_code(+1.7e-3, 0.7) == 45
    assert slicer.trim_code(-5.1e-3, 0.7) == 48


def test_trim_step_follows_vddq():
    # 5 mV is 1.43 steps at 0.735 V and 1.58 steps at 0.665 V
    assert slicer.trim_code(5.0e-3, 0.735) == 45
    assert slicer.trim_code(5.0e-3, 0.665) == 44


def test_trim_stops_at_range_ends():
    assert slicer.trim_code(+0.5, 0.7) == 0
    assert slicer.trim_code(-0.5, 0.7) == 63


# -----------------------------------------------------------------------------
# simulator output
# -----------------------------------------------------------------------------
LOG = """
Measurements for Transient Analysis

s0_1                =  6.997e-01
s0_2                =  -1.200000e-04
s1_1                = 0.35
"""


def test_measures_read_by_name():
    assert slicer.read_measures(LOG, ["s0_2", "s0_1"]) == [-1.2e-4, 0.6997]


def test_missing_measure_raises():
    with pytest.raises(RuntimeError):
        slicer.read_measures(LOG, ["s0_1", "s0_3"])


def test_garbled_measure_raises():
    garbled = "s0_1 = failed\ns0_2 = 0.1.2\n"
    with pytest.raises(RuntimeError):
        slicer.read_measures(garbled, ["s0_1"])
    with pytest.raises(RuntimeError):
        slicer.read_measures(garbled, ["s0_2"])
    with pytest.raises(RuntimeError):
        slicer.read_measures("", ["s0_1"])


def test_levels_become_decisions():
    bits = slicer.decisions([0.69, 0.004, 0.55, 0.12], 0.7)
    assert bits.tolist() == [1, 0, 1, 0]


def test_unresolved_or_missing_level_raises():
    with pytest.raises(ValueError):
        slicer.decisions([0.69, 0.35], 0.7)
    with pytest.raises(ValueError):
        slicer.decisions([0.69, float("nan")], 0.7)
    with pytest.raises(ValueError):
        slicer.decisions([], 0.7)


# -----------------------------------------------------------------------------
# flip search
# -----------------------------------------------------------------------------
GRID_MV = np.linspace(-8e-3, 8e-3, 17)


def ideal(inputs, threshold):
    return (np.asarray(inputs) > threshold).astype(int)


def test_bracket_holds_the_threshold():
    low, high = slicer.flip_bracket(GRID_MV, ideal(GRID_MV, 2.5e-3))
    assert (low, high) == pytest.approx((2e-3, 3e-3))


def test_bracket_is_the_same_in_either_scan_order():
    descending = GRID_MV[::-1]
    low, high = slicer.flip_bracket(descending, ideal(descending, -4.5e-3))
    assert (low, high) == pytest.approx((-5e-3, -4e-3))


def test_bracket_takes_a_small_overlap():
    bits = ideal(GRID_MV, 0.5e-3)
    bits[np.isclose(GRID_MV, 1e-3)] = 0
    bits[np.isclose(GRID_MV, 0.0)] = 1
    low, high = slicer.flip_bracket(GRID_MV, bits)
    assert (low, high) == pytest.approx((0.0, 1e-3))


def test_bracket_without_a_flip_raises():
    with pytest.raises(ValueError):
        slicer.flip_bracket(GRID_MV, np.zeros(17, dtype=int))
    with pytest.raises(ValueError):
        slicer.flip_bracket(GRID_MV, np.ones(17, dtype=int))
    with pytest.raises(ValueError):
        slicer.flip_bracket(GRID_MV, 1 - ideal(GRID_MV, 0.5e-3))


def test_scattered_decisions_raise():
    bits = np.arange(17) % 2
    with pytest.raises(ValueError):
        slicer.flip_bracket(GRID_MV, bits)


def test_mismatched_lengths_raise():
    with pytest.raises(ValueError):
        slicer.flip_bracket(GRID_MV, ideal(GRID_MV[:-1], 0.0))


# -----------------------------------------------------------------------------
# pad stimulus
# -----------------------------------------------------------------------------
def test_pad_changes_in_the_low_phase():
    wave = slicer.pad_wave([1e-3, -2e-3]).split()
    times = [float(t) for t in wave[0::2]]
    levels = wave[1::2]
    assert levels == ["{v0+1.000000e-03}"] * 4 + ["{v0-2.000000e-03}"]
    # the second input ramps from 5 ps after the first falling clock edge
    start = slicer.FIRST_EDGE + 1.5 * slicer.PERIOD + 5e-12
    assert times[3] == pytest.approx(start)
    assert times[4] == pytest.approx(start + 25e-12)
    assert all(b > a for a, b in zip(times, times[1:]))


# -----------------------------------------------------------------------------
# whole bench on an ideal slicer
# -----------------------------------------------------------------------------
def fake_slicer(offsets):
    """Decides 1 where the pad exceeds vref by the given offset."""

    def simulate(run, pads, codes, shifts, vdd):
        bits = []
        for inputs, code, offset in zip(pads, codes, offsets):
            vref = (code - slicer.CENTRE_CODE) * slicer.lsb(0.7)
            bits.append(ideal(inputs, vref + offset))
        return bits

    return simulate


def run_bench(monkeypatch, capsys, simulate):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.7")
    monkeypatch.setattr(slicer, "SEEDS", range(1, 4))
    monkeypatch.setattr(slicer, "simulate", simulate)
    status = slicer.cli()
    lines = capsys.readouterr().out.split("\n")
    raw = [float(l.split("=")[1]) for l in lines if l.startswith("raw_offset_mv")]
    residual = [float(l.split("=")[1]) for l in lines if l.startswith("residual_offset_mv")]
    return status, raw, residual


def test_bench_reports_raw_and_trimmed_offsets(monkeypatch, capsys):
    status, raw, residual = run_bench(monkeypatch, capsys,
                                      fake_slicer([7.3e-3, -21.1e-3, -70.0e-3]))
    assert status == 0
    assert raw == pytest.approx([7.3, 21.1, 70.0], abs=0.41)
    # 7.3 mV trims by two steps and -21.1 mV by six; -70 mV needs 21 steps up
    # and gets the 17 left above code 46
    assert residual == pytest.approx([0.633, 1.100, 13.33], abs=0.41)


def test_bench_fails_when_a_simulation_fails(monkeypatch, capsys):
    def broken(run, pads, codes, shifts, vdd):
        raise RuntimeError("ngspice failed")

    status, raw, residual = run_bench(monkeypatch, capsys, broken)
    assert status == 1
    assert raw == [] and residual == []


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDDQ", raising=False)
    monkeypatch.setattr(slicer, "simulate", fake_slicer([0.0] * 20))
    assert slicer.cli() == 1
    assert "offset_mv" not in capsys.readouterr().out
