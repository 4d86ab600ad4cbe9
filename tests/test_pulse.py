# ---------------------------------------------------------------------------
# test_pulse.py      Pulse response from a sampled transfer
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from aldep.pulse import ifft_pulse, pulse_mismatch

# ---------------------------------------------------------------------------
# Single-pole reference
# ---------------------------------------------------------------------------
R = 40.0
FP = 10e9
TAU = 1.0 / (2 * np.pi * FP)
UI = 78.125e-12
FREQS = np.arange(2001) * 1e9
Z21 = R / (1 + 1j * FREQS / FP)
T = np.arange(0, 600e-12, 0.5e-12)


def ramp_response(t, start):
    """Single-pole response to a unit-slope current ramp beginning at start."""
    s = np.clip(t - start, 0, None)
    return R * (s - TAU * (1 - np.exp(-s / TAU)))


def pulse_closed_form(t, edge=0.0):
    if edge == 0:
        rise = R * (1 - np.exp(-np.clip(t, 0, None) / TAU))
        fall = R * (1 - np.exp(-np.clip(t - UI, 0, None) / TAU))
        return rise - fall
    return (ramp_response(t, -edge / 2) - ramp_response(t, edge / 2)
            - ramp_response(t, UI - edge / 2) + ramp_response(t, UI + edge / 2)) / edge


def test_single_pole_ideal_pulse():
    expected = pulse_closed_form(T)
    got = ifft_pulse(FREQS, Z21, UI, T)
    assert pulse_mismatch(T, expected, got) < 0.01
    assert got.max() == pytest.approx(R * (1 - np.exp(-UI / TAU)), rel=0.01)


def test_single_pole_with_edges():
    edge = 15e-12
    expected = pulse_closed_form(T, edge)
    assert pulse_mismatch(T, expected, ifft_pulse(FREQS, Z21, UI, T, edge=edge)) < 0.01
    assert pulse_mismatch(T, expected, ifft_pulse(FREQS, Z21, UI, T)) > 0.02


def test_doubled_transfer_doubles_response():
    single = ifft_pulse(FREQS, Z21, UI, T)
    double = ifft_pulse(FREQS, 2 * Z21, UI, T)
    assert np.allclose(double, 2 * single, rtol=0, atol=1e-9 * R)
    assert pulse_mismatch(T, single, double) == pytest.approx(1.0, rel=1e-6)


def test_inverted_transfer_is_caught():
    expected = pulse_closed_form(T)
    assert pulse_mismatch(T, expected, ifft_pulse(FREQS, -Z21, UI, T)) > 1.5


def test_delayed_response_is_caught():
    expected = pulse_closed_form(T)
    delayed = pulse_closed_form(T - 5e-12)
    assert pulse_mismatch(T, expected, delayed) > 0.2


# ---------------------------------------------------------------------------
# Worst difference
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03), (0.05, -0.03), (-0.03, 0.05)])
def test_mismatch_takes_largest_difference(first, second):
    t = np.arange(10) * 1e-12
    v_tran = np.array([0, 0.2, 1.0, 0.6, 0.3, 0.1, 0, 0, 0, 0])
    v_ifft = v_tran.copy()
    v_ifft[1] -= first
    v_ifft[4] -= second
    assert pulse_mismatch(t, v_tran, v_ifft) == pytest.approx(0.05)


def test_mismatch_scales_by_transient_peak():
    t = np.arange(4) * 1e-12
    assert pulse_mismatch(t, [0, 2.0, 1.0, 0], [0, 2.0, 1.1, 0]) == pytest.approx(0.05)
    assert pulse_mismatch(t, [0, -2.0, -1.0, 0], [0, -2.0, -1.1, 0]) == pytest.approx(0.05)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
def test_unequal_lengths_raise():
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, Z21[:-1], UI, T)
    with pytest.raises(ValueError):
        pulse_mismatch(T, T, T[:-1])


def test_nan_raises():
    bad = Z21.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, bad, UI, T)
    v = pulse_closed_form(T)
    v_bad = v.copy()
    v_bad[3] = np.nan
    with pytest.raises(ValueError):
        pulse_mismatch(T, v_bad, v)
    with pytest.raises(ValueError):
        pulse_mismatch(T, v, v_bad)


@pytest.mark.parametrize("freqs", [FREQS[1:], np.r_[FREQS[:10], FREQS[11:]], FREQS[::-1]])
def test_bad_frequency_grid_raises(freqs):
    with pytest.raises(ValueError):
        ifft_pulse(freqs, R / (1 + 1j * freqs / FP), UI, T)


def test_bad_times_and_widths_raise():
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, Z21, UI, np.array([-1e-12, 0.0]))
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, Z21, UI, np.array([2e-9]))
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, Z21, 0.0, T)
    with pytest.raises(ValueError):
        ifft_pulse(FREQS, Z21, UI, T, edge=UI)


def test_empty_or_flat_input_raises():
    with pytest.raises(ValueError):
        ifft_pulse(np.array([]), np.array([]), UI, T)
    with pytest.raises(ValueError):
        pulse_mismatch(T, np.zeros_like(T), np.zeros_like(T))
