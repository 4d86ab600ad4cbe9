# ---------------------------------------------------------------------------
# stimulus.py        PWL source text for bench data and clocks
# ---------------------------------------------------------------------------

import numpy as np

from .prbs import bit_array

FEMTOSECOND = 1e-15
FULL_PER_2080 = 1 / 0.6


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _ramp(edge_2080, interval):
    """0-100% ramp time of a linear edge, checked against its interval."""
    edge_2080 = _positive(edge_2080, "edge_2080")
    if edge_2080 > interval:
        raise ValueError(f"edge {edge_2080:g} s is longer than the interval {interval:g} s")
    return edge_2080 * FULL_PER_2080


def _level_text(fraction, low, high):
    """Source value at a fraction of the way from low to high.

    A level given as a string is a parameter expression (e.g. "vdd") and is
    written in braces, so the deck keeps its corner parameters.
    """
    if isinstance(low, str) or isinstance(high, str):
        terms = []
        for weight, level in ((1 - fraction, low), (fraction, high)):
            if weight == 0 or level == 0:
                continue
            if isinstance(level, str):
                level = level.strip().strip("{}").strip()
                if not level.isidentifier():
                    level = f"({level})"
            else:
                level = f"{float(level):.9g}"
            terms.append(level if weight == 1 else f"{level}*{weight:.9g}")
        return "{" + "+".join(terms) + "}" if terms else "0"
    return f"{float(low) + (float(high) - float(low)) * fraction + 0.0:.9g}"


def _time_text(femtoseconds):
    return "0" if femtoseconds == 0 else repr(femtoseconds / 1e15)


def _pwl(start, centres, steps, ramp, low, high):
    """PWL text of a level that starts at fraction start and takes a linear
    ramp of 0-100% time ramp, of size steps[k] (+1 or -1), centred on each
    centres[k].  Overlapping ramps add, and time before zero is dropped.
    Times are whole femtoseconds throughout, so a settled level is exact."""
    starts = np.round((centres - ramp / 2) / FEMTOSECOND).astype(np.int64)
    ends = np.round((centres + ramp / 2) / FEMTOSECOND).astype(np.int64)
    times = np.unique(np.concatenate(([0], starts, ends)))
    times = times[times >= 0]

    # completed ramps
    done = np.searchsorted(ends, times, side="right")
    begun = np.searchsorted(starts, times, side="left")
    fraction = start + np.concatenate(([0], np.cumsum(steps)))[done].astype(float)

    # ramps in progress
    for offset in range(int(np.max(begun - done, initial=0))):
        k = done + offset
        active = k < begun
        k = k[active]
        fraction[active] += steps[k] * (times[active] - starts[k]) / (ends[k] - starts[k])

    return " ".join(
        f"{_time_text(int(time))} {_level_text(level, low, high)}"
        for time, level in zip(times, fraction)
    )


def pwl_bits(bits, ui, t0, low, high, edge_2080):
    """PWL value list of an NRZ bit stream.

    Bit i occupies [t0 + i*ui, t0 + (i+1)*ui) at high for 1 and low for 0,
    and each transition is a linear ramp of 20-80% time edge_2080 centred on
    the bit boundary.  The level before t0 is that of bits[0].
    """
    bits = bit_array(bits).astype(int)
    if bits.size == 0:
        raise ValueError("bits is empty")
    ui = _positive(ui, "ui")
    ramp = _ramp(edge_2080, ui)

    changes = np.flatnonzero(np.diff(bits)) + 1
    centres = float(t0) + changes * ui
    steps = bits[changes] - bits[changes - 1]
    return _pwl(bits[0], centres, steps, ramp, low, high)


def pwl_clock(freq, t0, t_stop, low, high, edge_2080, first="rise"):
    """PWL value list of a 50% duty clock whose first edge is centred at t0
    and whose last edge is the last one centred at or before t_stop."""
    if first not in ("rise", "fall"):
        raise ValueError(f"first must be 'rise' or 'fall', got {first!r}")
    half = 0.5 / _positive(freq, "freq")
    ramp = _ramp(edge_2080, half)
    if not t_stop >= t0:
        raise ValueError(f"t_stop {t_stop:g} s is before t0 {t0:g} s")

    count = int(np.floor((t_stop - t0) / half + 1e-9)) + 1
    centres = float(t0) + np.arange(count) * half
    steps = np.where(np.arange(count) % 2 == 0, 1, -1)
    if first == "fall":
        return _pwl(1, centres, -steps, ramp, low, high)
    return _pwl(0, centres, steps, ramp, low, high)


def pwl_current_bits(bits, ui, t0, amp, edge_2080):
    """PWL value list of a current source that carries amp for a 0 (driver
    on) and nothing for a 1, with the edges of pwl_bits."""
    return pwl_bits(bits, ui, t0, amp, 0, edge_2080)
