# ---------------------------------------------------------------------------
# pulse.py           Pulse response from a sampled channel transfer
# ---------------------------------------------------------------------------
import numpy as np

# interpolation grid
FINE_STEP = 0.1e-12


def _check_finite(name, values):
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")


def ifft_pulse(freqs, z21, ui, t, edge=0.0, taper=0.25):
    """Response (V per A) at times t (s) to a unit current pulse of width ui (s).

    freqs must run from DC in uniform steps df, with z21 sampled there. The
    pulse's edges have their 50% points at 0 and ui, and are linear ramps of
    edge seconds (the ideal pulse convolved with a box of that width).

    The spectrum is tapered by a raised cosine over the top fraction taper of
    the band, so that the band edge rings less than under bare truncation.
    The band must reach where the transfer times the pulse spectrum has
    fallen away, and t must lie within one period 1/df, because the inverse
    transform is periodic.
    """
    freqs = np.asarray(freqs, dtype=float)
    z21 = np.asarray(z21, dtype=complex)
    t = np.asarray(t, dtype=float)

    # inputs
    if freqs.ndim != 1 or z21.shape != freqs.shape:
        raise ValueError("freqs and z21 must be 1-D and of equal length")
    if freqs.size < 3:
        raise ValueError("at least three frequency points are needed")
    _check_finite("freqs", freqs)
    _check_finite("z21", z21)
    _check_finite("t", t)
    if freqs[0] != 0.0:
        raise ValueError("the first frequency must be DC")
    df = freqs[1]
    if df <= 0 or not np.allclose(np.diff(freqs), df, rtol=1e-6, atol=0):
        raise ValueError("frequencies must be uniformly spaced and rising")
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError("ui must be positive")
    if not (np.isfinite(edge) and 0 <= edge < ui):
        raise ValueError("edge must be at least 0 and shorter than ui")
    if not 0 <= taper < 1:
        raise ValueError("taper must lie in [0, 1)")
    period = 1.0 / df
    if np.any(t < 0) or np.any(t >= period):
        raise ValueError("t must lie in [0, 1/df)")

    # pulse spectrum
    pulse = ui * np.sinc(freqs * ui) * np.exp(-1j * np.pi * freqs * ui)
    pulse *= np.sinc(freqs * edge)

    # raised-cosine taper over the top of the band
    window = np.ones_like(freqs)
    fmax = freqs[-1]
    start = (1.0 - taper) * fmax
    top = freqs > start
    if taper > 0:
        window[top] = 0.5 * (1.0 + np.cos(np.pi * (freqs[top] - start) / (taper * fmax)))

    # inverse transform, zero-padded to a fine grid
    spectrum = z21 * pulse * window
    n_fft = max(2 * (freqs.size - 1), int(np.ceil(period / FINE_STEP)))
    n_fft += n_fft % 2
    spectrum = np.concatenate([spectrum, np.zeros(n_fft // 2 + 1 - freqs.size)])
    dt = period / n_fft
    v = np.fft.irfft(spectrum, n=n_fft) / dt
    grid = np.arange(n_fft) * dt
    return np.interp(t, grid, v)


def pulse_mismatch(t, v_tran, v_ifft):
    """Largest difference between two responses over the peak of v_tran."""
    t = np.asarray(t, dtype=float)
    v_tran = np.asarray(v_tran, dtype=float)
    v_ifft = np.asarray(v_ifft, dtype=float)
    if t.ndim != 1 or v_tran.shape != t.shape or v_ifft.shape != t.shape:
        raise ValueError("t, v_tran and v_ifft must be 1-D and of equal length")
    _check_finite("t", t)
    _check_finite("v_tran", v_tran)
    _check_finite("v_ifft", v_ifft)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise")
    peak = np.max(np.abs(v_tran))
    if peak == 0:
        raise ValueError("v_tran has no pulse")
    return float(np.max(np.abs(v_tran - v_ifft)) / peak)
