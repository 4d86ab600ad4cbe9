# ---------------------------------------------------------------------------
# test_eye.py        Eye of a synthetic NRZ waveform
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.eye import Eye, measure_eye
from aldep.prbs import prbs7

UI = 78.125e-12
T_FIRST = 0.3e-9
BITS = prbs7(150, seed=0x2D)


def nrz(levels, latency, ramp=UI / 2):
    """Breakpoints of a waveform holding levels[i] over bit i, observed
    latency UI after launch, with linear ramps centred on the boundaries."""
    boundaries = T_FIRST + (np.arange(1, len(levels)) + latency) * UI
    ramp_ends = np.column_stack((boundaries - ramp / 2, boundaries + ramp / 2)).ravel()
    ramp_levels = np.column_stack((levels[:-1], levels[1:])).ravel()
    t = np.concatenate(([T_FIRST + (latency - 1) * UI], ramp_ends, [T_FIRST + (len(levels) + latency) * UI]))
    v = np.concatenate(([levels[0]], ramp_levels, [levels[-1]]))
    # ramps of a whole UI meet end to start, and the shared point is kept once
    keep = np.concatenate(([True], np.diff(t) > 1e-18))
    return t[keep], v[keep]


def isi_levels(bits, amplitude, isi, base=0.5):
    """v = base + amplitude*b[i] + isi*b[i-1]."""
    previous = np.concatenate(([0], bits[:-1]))
    return base + amplitude * bits + isi * previous


# known answers


def test_eye_with_trailing_isi():
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=3)
    eye = measure_eye(t, v, BITS, UI, T_FIRST, skip=2)
    assert isinstance(eye, Eye)
    assert eye.height == pytest.approx(0.16, abs=1e-9)
    assert eye.centre == pytest.approx(0.5 + 0.12, abs=1e-9)
    assert eye.latency_ui == 3
    assert 0.25 * UI <= eye.phase <= 0.75 * UI
    # opens where 2*phase/UI > isi/(2*amplitude), that is at grid point 4 of 64
    assert eye.width_ui == 60 / 64
    assert eye.n_bits == BITS.size - 2


def test_eye_with_isi_of_the_other_sign():
    t, v = nrz(isi_levels(BITS, 0.2, -0.04), latency=5)
    eye = measure_eye(t, v, BITS, UI, T_FIRST)
    assert eye.height == pytest.approx(0.16, abs=1e-9)
    assert eye.centre == pytest.approx(0.5 + 0.08, abs=1e-9)
    assert eye.latency_ui == 5


def test_double_amplitude_doubles_height():
    single = measure_eye(*nrz(isi_levels(BITS, 0.2, 0.04, base=0), latency=2), BITS, UI, T_FIRST)
    double = measure_eye(*nrz(isi_levels(BITS, 0.4, 0.08, base=0), latency=2), BITS, UI, T_FIRST)
    assert double.height == pytest.approx(2 * single.height, rel=1e-9)
    assert double.width_ui == single.width_ui


def test_sampling_instant_lies_in_the_flat_part():
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=3)
    eye = measure_eye(t, v, BITS, UI, T_FIRST)
    instants = T_FIRST + (np.arange(BITS.size) + eye.latency_ui) * UI + eye.phase
    levels = np.interp(instants, t, v)
    assert levels[BITS == 1].min() - levels[BITS == 0].max() == pytest.approx(eye.height, abs=1e-12)


def test_phase_counts_from_the_bit_start():
    # full-UI ramps give a peaked eye, here centred 42/64 UI after the bit start
    t, v = nrz(isi_levels(BITS, 0.2, 0.0), latency=4, ramp=UI)
    eye = measure_eye(t + 10 / 64 * UI, v, BITS, UI, T_FIRST)
    assert eye.latency_ui == 4
    assert eye.phase == pytest.approx(42 / 64 * UI, abs=1e-18)
    assert eye.height == pytest.approx(0.2, abs=1e-9)
    # open everywhere but on the crossing, which lies 10/64 UI after the bit start
    assert eye.width_ui == 63 / 64


@pytest.mark.parametrize("shift", [0, 20, 32, 47])
def test_width_does_not_stop_at_the_bit_start(shift):
    # the same eye observed later by part of a UI keeps its width
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=3)
    eye = measure_eye(t + shift / 64 * UI, v, BITS, UI, T_FIRST, skip=2)
    assert eye.width_ui == 60 / 64
    assert eye.height == pytest.approx(0.16, abs=1e-9)


@pytest.mark.parametrize("latency", [0, 16])
def test_latency_found_at_either_end(latency):
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=latency)
    eye = measure_eye(t, v, BITS, UI, T_FIRST, max_latency_ui=16)
    assert (eye.latency_ui, eye.height) == (latency, pytest.approx(0.16, abs=1e-9))


@pytest.mark.parametrize("position", [5, 140])
def test_one_weak_bit_sets_the_height_wherever_it_is(position):
    levels = isi_levels(BITS, 0.2, 0.0)
    ones = np.flatnonzero(BITS == 1)
    weak = ones[np.argmin(np.abs(ones - position))]
    levels[weak] -= 0.05
    eye = measure_eye(*nrz(levels, latency=1), BITS, UI, T_FIRST)
    assert eye.height == pytest.approx(0.15, abs=1e-9)


def test_inverted_bits_close_the_eye():
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=3)
    eye = measure_eye(t, v, 1 - BITS, UI, T_FIRST)
    assert eye.height < 0
    assert eye.width_ui == 0


def test_latency_beyond_the_search_closes_the_eye():
    t, v = nrz(isi_levels(BITS, 0.2, 0.04), latency=9)
    assert measure_eye(t, v, BITS, UI, T_FIRST, max_latency_ui=6).height < 0


# refused input


def test_too_few_zeros_raise():
    bits = np.ones(60, dtype=int)
    bits[[3, 9, 20, 33, 41, 50, 55]] = 0
    t, v = nrz(isi_levels(bits, 0.2, 0.0), latency=0)
    with pytest.raises(ValueError):
        measure_eye(t, v, bits, UI, T_FIRST)


def test_waveform_outside_the_bits_raises():
    t, v = nrz(isi_levels(BITS, 0.2, 0.0), latency=0)
    with pytest.raises(ValueError):
        measure_eye(t + 1e-6, v, BITS, UI, T_FIRST)


@pytest.mark.parametrize(
    "change",
    [
        {"v": "short"},
        {"bits": np.where(BITS == 1, 2, 0)},
        {"ui": 0},
        {"phases": 0},
        {"skip": -1},
    ],
)
def test_garbled_input_raises(change):
    t, v = nrz(isi_levels(BITS, 0.2, 0.0), latency=0)
    arguments = {"t": t, "v": v, "bits": BITS, "ui": UI, "t_first": T_FIRST}
    arguments.update(change)
    if change.get("v") == "short":
        arguments["v"] = v[:-1]
    with pytest.raises(ValueError):
        measure_eye(**arguments)
