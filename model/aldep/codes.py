# -----------------------------------------------------------------------------
# codes.py            Register codes from measured levels and edges
# -----------------------------------------------------------------------------
import numpy as np

VREF_BITS   = 6
VREF_BOTTOM = 0.60
VREF_SPAN   = 0.30


def vref_level(code, vddq):
    """Nominal tap voltage of a vref code: vddq * (0.60 + 0.30 * code / 63)."""
    if not 0 <= code < 2 ** VREF_BITS:
        raise ValueError(f"vref code {code} outside 0..63")
    return vddq * (VREF_BOTTOM + VREF_SPAN * code / (2 ** VREF_BITS - 1))


def vref_code(level, vddq):
    """Nearest vref code to a level; returns (code, clipped)."""
    if not np.isfinite(level) or not vddq > 0:
        raise ValueError(f"vref level {level} or vddq {vddq} is not usable")
    exact = (level / vddq - VREF_BOTTOM) / VREF_SPAN * (2 ** VREF_BITS - 1)
    code = int(np.clip(np.rint(exact), 0, 2 ** VREF_BITS - 1))
    return code, not -0.5 <= exact <= 2 ** VREF_BITS - 0.5


def code_bits(code, width):
    """Bits of a code, least significant first."""
    if not 0 <= code < 2 ** width or int(code) != code:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(int(code) >> bit) & 1 for bit in range(width)]


def sampling_shift(edges, ui, centre):
    """Shift in (-ui/2, ui/2] that moves sampling edges onto the eye centres.

    The eye centres lie at centre + k * ui for every whole k. The shift is the
    circular mean of each edge's distance to its next centre, so edges spread
    over both clock phases count alike.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not ui > 0 or not np.all(np.isfinite(edges)) or not np.isfinite(centre):
        raise ValueError("sampling_shift needs edges, a positive ui and a finite centre")
    angle = 2 * np.pi * ((centre - edges) % ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    shift = mean / (2 * np.pi) * ui
    return shift + ui if shift <= -ui / 2 else shift


def nearest_code(delays, target):
    """Code whose delay lies nearest the target, from a table over every code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("the delay table needs a finite value for every code")
    step = np.max(np.abs(np.diff(delays)))
    if not delays.min() - step <= target <= delays.max() + step:
        raise ValueError(f"target {target:.4g} lies outside the delay table {delays.min():.4g}..{delays.max():.4g}")
    return int(np.argmin(np.abs(delays - target)))


def stop_step(status):
    """Step at which a training sequence stopped, from STATUS bits 6:4 (0 when none
    stopped it); -1 when the logic gave no STATUS before its poll limit."""
    if isinstance(status, bool) or not isinstance(status, int) or not -1 <= status <= 0xFF:
        raise ValueError(f"STATUS {status!r} is not a register value")
    return -1 if status < 0 else (status >> 4) & 7
