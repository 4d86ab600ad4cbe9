# ---------------------------------------------------------------------------
# waveform.py        ngspice wrdata reader, sampling and crossings
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def _trace(t, v):
    """Return t and v as float arrays of one waveform, or raise ValueError."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"{t.size} times but {v.size} values")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds a non-finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def read_wrdata(path):
    """Time and columns of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames, the columns keyed by header name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")
    names = numbered[0][1]
    if names[0] != "time":
        raise ValueError(f"{path}: header does not start with time: {' '.join(names[:3])}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a column name")
    if len(numbered) < 2:
        raise ValueError(f"{path}: no data rows")

    # rows
    values = np.empty((len(numbered) - 1, len(names)))
    for row, (number, fields) in enumerate(numbered[1:]):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number ({error})") from error
    if not np.isfinite(values).all():
        raise ValueError(f"{path}: data holds a non-finite number")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")

    return values[:, 0], {name: values[:, k] for k, name in enumerate(names) if k > 0}


def sample(t, v, times):
    """Linear interpolation of v at times, all within [t[0], t[-1]]."""
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise ValueError("sample time is not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(
            f"sample times {times.min():g} to {times.max():g} s lie outside "
            f"the waveform, {t[0]:g} to {t[-1]:g} s"
        )
    return np.asarray(np.interp(times, t, v))


def crossings(t, v, level, direction):
    """Interpolated times at which v crosses level, rising or falling.

    A point exactly at level counts as above it.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    t, v = _trace(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    above = v >= level
    if direction == "rise":
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
