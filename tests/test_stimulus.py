# ---------------------------------------------------------------------------
# test_stimulus.py   PWL source text for data and clocks
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.stimulus import pwl_bits, pwl_clock, pwl_current_bits
from aldep.waveform import crossings, sample

UI = 78.125e-12
EDGE = 15e-12
BITS = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0]


def parse(text, vdd=0.7):
    """Times and values of a PWL list, braced values evaluated with vdd,
    with the last value held for a further nanosecond as the source does."""
    fields = text.split()
    assert len(fields) % 2 == 0
    values = [
        eval(field[1:-1], {"__builtins__": {}}, {"vdd": vdd}) if field.startswith("{") else float(field)
        for field in fields[1::2]
    ]
    t = np.array([float(f) for f in fields[0::2]])
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    return np.append(t, t[-1] + 1e-9), np.array(values + values[-1:], dtype=float)


def ramps(t, start, centres, steps, ramp):
    """Sum of linear ramps, evaluated directly."""
    v = np.full(t.size, float(start))
    for centre, step in zip(centres, steps):
        v += step * np.clip((t - centre) / ramp + 0.5, 0, 1)
    return v


# data


def test_edges_sit_on_bit_boundaries():
    t0 = 1e-9
    t, v = parse(pwl_bits(BITS, UI, t0, 0, 0.7, EDGE))
    assert crossings(t, v, 0.35, "rise") == pytest.approx(t0 + np.array([3, 6]) * UI, abs=1e-15)
    assert crossings(t, v, 0.35, "fall") == pytest.approx(t0 + np.array([2, 4, 9]) * UI, abs=1e-15)


def test_edge_is_the_20_80_time():
    t, v = parse(pwl_bits(BITS, UI, 1e-9, 0, 0.7, EDGE))
    rise = crossings(t, v, 0.56, "rise") - crossings(t, v, 0.14, "rise")
    fall = crossings(t, v, 0.14, "fall") - crossings(t, v, 0.56, "fall")
    assert rise == pytest.approx([EDGE] * 2, abs=2e-15)
    assert fall == pytest.approx([EDGE] * 3, abs=2e-15)


def test_levels_follow_the_bits():
    t0 = 1e-9
    t, v = parse(pwl_bits(BITS, UI, t0, 0.1, 0.6, EDGE))
    middles = t0 + (np.arange(len(BITS)) + 0.5) * UI
    assert sample(t, v, middles) == pytest.approx(np.where(np.array(BITS) == 1, 0.6, 0.1), abs=1e-12)
    assert sample(t, v, [0, t0]) == pytest.approx([0.6, 0.6], abs=1e-12)


def test_times_resolve_one_femtosecond():
    text = pwl_bits(BITS, UI, 1e-9 + 1e-15, 0, 0.7, EDGE)
    assert text.split()[2] == "1.143751e-09"


def test_parameter_levels_stay_symbolic():
    text = pwl_bits(BITS, UI, 1e-9, 0, "vdd", EDGE)
    assert "{vdd}" in text and "0.7" not in text
    t_symbolic, v_symbolic = parse(text, vdd=0.665)
    t_number, v_number = parse(pwl_bits(BITS, UI, 1e-9, 0, 0.665, EDGE))
    assert np.array_equal(t_symbolic, t_number)
    assert v_symbolic == pytest.approx(v_number, abs=1e-12)


@pytest.mark.parametrize("edge", [0.9 * UI, UI])
def test_overlapping_edges_add(edge):
    bits = [0, 1, 0, 1, 1, 0, 0, 0, 1]
    t, v = parse(pwl_bits(bits, UI, 0.5e-9, 0, 0.7, edge))
    changes = np.flatnonzero(np.diff(bits)) + 1
    dense = np.linspace(0, 0.5e-9 + 10 * UI, 4001)
    expected = ramps(dense, 0, 0.5e-9 + changes * UI, 0.7 * np.diff(bits)[changes - 1], edge / 0.6)
    # ramp ends are rounded to the femtosecond, so allow 2 fs of the steepest slope
    steepest = 2 * 0.7 / (edge / 0.6)
    assert np.interp(dense, t, v) == pytest.approx(expected, abs=2e-15 * steepest)


def test_alternating_bits_with_slow_edges_stay_symmetric():
    t, v = parse(pwl_bits([0, 1] * 8, UI, 0.5e-9, 0, 0.7, UI))
    middles = 0.5e-9 + (np.arange(4, 12) + 0.5) * UI
    levels = sample(t, v, middles)
    assert levels.max() < 0.7 and levels.min() > 0
    assert levels.max() + levels.min() == pytest.approx(0.7, abs=1e-9)


def test_current_flows_for_zeros():
    t, i = parse(pwl_current_bits([1, 0, 0, 1], UI, 0.2e-9, 2e-3, EDGE))
    middles = 0.2e-9 + (np.arange(4) + 0.5) * UI
    assert sample(t, i, middles) == pytest.approx([0, 2e-3, 2e-3, 0], abs=1e-12)


# clocks


def test_clock_edges_and_duty():
    t, v = parse(pwl_clock(6.4e9, 200e-12, 200e-12 + 10 * UI, 0, 0.7, EDGE))
    assert crossings(t, v, 0.35, "rise") == pytest.approx(200e-12 + np.arange(6) * 2 * UI, abs=1e-15)
    assert crossings(t, v, 0.35, "fall") == pytest.approx(200e-12 + UI + np.arange(5) * 2 * UI, abs=1e-15)
    assert sample(t, v, [0, 150e-12]) == pytest.approx([0, 0], abs=1e-12)


def test_clock_can_start_falling():
    t, v = parse(pwl_clock(1.6e9, 100e-12, 2e-9, 0, 0.7, EDGE, first="fall"))
    assert crossings(t, v, 0.35, "fall")[:2] == pytest.approx([100e-12, 725e-12], abs=1e-15)
    assert crossings(t, v, 0.35, "rise")[:2] == pytest.approx([412.5e-12, 1037.5e-12], abs=1e-15)
    assert sample(t, v, [0]) == pytest.approx([0.7], abs=1e-12)


def test_clock_edge_at_zero_starts_mid_ramp():
    t, v = parse(pwl_clock(3.2e9, 0, 1e-9, 0, "vdd", EDGE))
    assert v[0] == pytest.approx(0.35, abs=1e-12)
    assert crossings(t, v, 0.35, "fall")[0] == pytest.approx(156.25e-12, abs=1e-15)


# refused input


@pytest.mark.parametrize(
    "bits, ui, edge",
    [
        ([], UI, EDGE),
        ([0, 2, 1], UI, EDGE),
        (BITS, 0, EDGE),
        (BITS, -UI, EDGE),
        (BITS, UI, 0),
        (BITS, UI, 1.01 * UI),
    ],
)
def test_bad_bits_raise(bits, ui, edge):
    with pytest.raises(ValueError):
        pwl_bits(bits, ui, 0, 0, 0.7, edge)
    with pytest.raises(ValueError):
        pwl_current_bits(bits, ui, 0, 1e-3, edge)


@pytest.mark.parametrize(
    "freq, t_stop, edge, first",
    [
        (0, 1e-9, EDGE, "rise"),
        (6.4e9, 1e-9, 80e-12, "rise"),
        (6.4e9, 1e-9, EDGE, "up"),
        (6.4e9, -1e-9, EDGE, "rise"),
    ],
)
def test_bad_clock_raises(freq, t_stop, edge, first):
    with pytest.raises(ValueError):
        pwl_clock(freq, 0, t_stop, 0, 0.7, edge, first)
