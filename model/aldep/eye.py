# ---------------------------------------------------------------------------
# eye.py             Inner eye of a waveform driven by known bits
# ---------------------------------------------------------------------------

import operator
from dataclasses import dataclass

import numpy as np

from .prbs import bit_array
from .waveform import _trace

MIN_LEVELS = 8


@dataclass(frozen=True)
class Eye:
    """Inner eye at the best latency and phase (volts, seconds, UI)."""

    height: float
    centre: float
    phase: float
    latency_ui: int
    width_ui: float
    n_bits: int


def measure_eye(t, v, bits, ui, t_first, skip=0, phases=64, max_latency_ui=16):
    """Inner eye of v, where bit i was launched at t_first + i*ui.

    Bit i is sampled at t_first + (i + L)*ui + p for every latency L up to
    max_latency_ui and every phase p on a grid of phases points in [0, ui).
    The opening h = min(v of ones) - max(v of zeros) is maximised over (L, p),
    ties going to the smaller L and then the earlier p.  The width is the
    contiguous run of phases around the best one, without wrapping, where the
    ones stay above and the zeros below the centre level.
    """
    t, v = _trace(t, v)
    bits = bit_array(bits)
    ui = float(ui)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be positive, got {ui}")
    skip = operator.index(skip)
    phases = operator.index(phases)
    max_latency_ui = operator.index(max_latency_ui)
    if skip < 0 or phases < 1 or max_latency_ui < 0:
        raise ValueError("skip and max_latency_ui must be >= 0 and phases >= 1")

    offsets = np.arange(phases) * ui / phases
    index = np.arange(bits.size)
    best = None

    # search latency and phase
    for latency in range(max_latency_ui + 1):
        starts = float(t_first) + (index + latency) * ui
        usable = (index >= skip) & (starts >= t[0]) & (starts + offsets[-1] <= t[-1])
        ones = usable & (bits == 1)
        zeros = usable & (bits == 0)
        if ones.sum() < MIN_LEVELS or zeros.sum() < MIN_LEVELS:
            continue

        low_one = np.interp(starts[ones, None] + offsets, t, v).min(axis=0)
        high_zero = np.interp(starts[zeros, None] + offsets, t, v).max(axis=0)
        opening = low_one - high_zero
        p = int(np.argmax(opening))
        if best is None or opening[p] > best[0]:
            best = (opening[p], latency, p, low_one, high_zero, int(usable.sum()))

    if best is None:
        raise ValueError(f"fewer than {MIN_LEVELS} ones or {MIN_LEVELS} zeros can be sampled")
    height, latency, p, low_one, high_zero, n_bits = best

    # width at the centre level, up to one UI either side of the best instant
    centre = (low_one[p] + high_zero[p]) / 2
    span = np.arange(-phases, phases + 1) * ui / phases
    instants = float(t_first) + (index + latency) * ui + offsets[p]
    usable = (index >= skip) & (instants + span[0] >= t[0]) & (instants + span[-1] <= t[-1])
    ones = usable & (bits == 1)
    zeros = usable & (bits == 0)
    run = 0
    if ones.sum() and zeros.sum():
        low = np.interp(instants[ones, None] + span, t, v).min(axis=0)
        high = np.interp(instants[zeros, None] + span, t, v).max(axis=0)
        is_open = (low > centre) & (high < centre)
        if is_open[phases]:
            first = last = phases
            while first > 0 and is_open[first - 1]:
                first -= 1
            while last < span.size - 1 and is_open[last + 1]:
                last += 1
            run = last - first + 1

    return Eye(
        height=float(height),
        centre=float(centre),
        phase=float(offsets[p]),
        latency_ui=latency,
        width_ui=run / phases,
        n_bits=n_bits,
    )
