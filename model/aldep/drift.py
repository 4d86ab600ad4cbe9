# -----------------------------------------------------------------------------
# drift.py            Drift case schedule, interpolation and figures
# -----------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import numpy as np

from .lanemodel import ModelError

NOMINAL_SUPPLY = 0.70           # V, centre of the supply range
SUPPLY_STEP    = 0.05           # of the nominal supply
COLD, HOT      = -20.0, 105.0   # C, ends of the temperature range
WIDTH_MIN_UI   = 0.20           # eye that a retrack must restore
HEIGHT_MIN_MV  = 25.0
SAME           = 1e-9           # V or C below which two conditions are one point


class DriftError(ModelError):
    pass


# -----------------------------------------------------------------------------
# schedule
# -----------------------------------------------------------------------------
def stepped_supply(vdd):
    """Supply after a 5% step toward the centre of the range; a supply at
    the centre steps down."""
    step = SUPPLY_STEP * NOMINAL_SUPPLY
    if vdd < NOMINAL_SUPPLY - SAME:
        return round(vdd + step, 6)
    return round(vdd - step, 6)


def ramp(start, step):
    """Temperatures after each step of the ramp: from start to the nearer
    end of the range, then across to the other, in equal steps of at most
    step. A tie goes to the cold end first."""
    if not step > 0:
        raise DriftError(f"temperature step {step} must be positive")
    if not COLD - SAME <= start <= HOT + SAME:
        raise DriftError(f"start temperature {start} C lies outside {COLD:g} to {HOT:g} C")
    near, far = (COLD, HOT) if abs(start - COLD) <= abs(start - HOT) else (HOT, COLD)
    temps = []
    for first, last in ((start, near), (near, far)):
        count = int(math.ceil(abs(last - first) / step - SAME))
        temps += [first + (last - first) * k / count for k in range(1, count + 1)]
    return temps


def drift_points(vdd, temp):
    """(supply, temperature) of every point the case visits: the corner,
    then the stepped supply at the corner's temperature and at both ends
    of the range, each point once."""
    stepped = stepped_supply(vdd)
    points = []
    for point in ((vdd, temp), (stepped, temp), (stepped, COLD), (stepped, HOT)):
        if not any(abs(point[0] - v) < SAME and abs(point[1] - t) < SAME for v, t in points):
            points.append(point)
    return points


# -----------------------------------------------------------------------------
# interpolation in temperature
# -----------------------------------------------------------------------------
def _responses(section, key):
    rows = section[key]
    if isinstance(rows, dict):
        return {run: np.asarray(values, dtype=float) for run, values in rows.items()}
    return {str(k): np.asarray(values, dtype=float) for k, values in enumerate(rows)}


def _regrid(response, start, step, common_start, length):
    """Response moved onto a grid that starts at common_start: zero ahead of
    its own start, as the model reads it, and held at its last value."""
    lead = int(round((start - common_start) / step))
    if lead < 0 or abs(start - common_start - lead * step) > 1e-3 * step:
        raise DriftError("a response does not start on the common grid")
    out = np.concatenate([np.zeros(lead), response])
    return np.concatenate([out, np.full(length - out.size, out[-1])]) if out.size < length else out


def _blend_responses(lower, upper, fraction):
    """Section (data or crosstalk) of two points blended on one time grid."""
    step = float(lower["step"])
    if abs(float(upper["step"]) - step) > 1e-6 * step:
        raise DriftError("two points' responses are on different time steps")
    start = min(float(lower["start"]), float(upper["start"]))
    rows_low, rows_up = _responses(lower, "rise"), _responses(upper, "rise")
    if rows_low.keys() != rows_up.keys():
        raise DriftError("two points hold different response rows")
    keys = [("rise", rows_low, rows_up)]
    if "fall" in lower:
        keys.append(("fall", _responses(lower, "fall"), _responses(upper, "fall")))
    out = copy.deepcopy(lower)
    out["start"] = start
    for key, low, up in keys:
        if low.keys() != up.keys():
            raise DriftError(f"two points hold different {key} rows")
        blended = {}
        for run in low:
            reach = max(low[run].size + int(round((float(lower["start"]) - start) / step)),
                        up[run].size + int(round((float(upper["start"]) - start) / step)))
            a = _regrid(low[run], float(lower["start"]), step, start, reach)
            b = _regrid(up[run], float(upper["start"]), step, start, reach)
            blended[run] = list((1 - fraction) * a + fraction * b)
        out[key] = blended if isinstance(lower[key], dict) else [blended[str(k)] for k in range(len(blended))]
    return out


def _mix(a, b, fraction):
    return (1 - fraction) * np.asarray(a, dtype=float) + fraction * np.asarray(b, dtype=float)


def blend(lower, upper, fraction):
    """Parameters (1 - fraction) * lower + fraction * upper, term by term:
    step responses on a common grid, crosstalk, pad level, swing, vref taps
    and the strobe timing. The slicer, calibration and other sections are
    the lower point's."""
    if not 0.0 <= fraction <= 1.0:
        raise DriftError(f"fraction {fraction} lies outside 0 to 1")
    try:
        return _blend(lower, upper, fraction)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        if isinstance(error, DriftError):
            raise
        raise DriftError(f"the points' parameters cannot be blended: {type(error).__name__} {error}") from error


def _blend(lower, upper, fraction):
    out = copy.deepcopy(lower)
    out["vddq"] = float(_mix(lower["vddq"], upper["vddq"], fraction))
    out["data"] = _blend_responses(lower["data"], upper["data"], fraction)
    for key in ("swing", "high"):
        if key in lower["data"]:
            out["data"][key] = float(_mix(lower["data"][key], upper["data"][key], fraction))
    out["crosstalk"] = _blend_responses(lower["crosstalk"], upper["crosstalk"], fraction)
    out["vref_taps"] = list(_mix(lower["vref_taps"], upper["vref_taps"], fraction))
    for key in ("t0", "tdly", "odd_skew"):
        value = _mix(lower["strobe"][key], upper["strobe"][key], fraction)
        out["strobe"][key] = float(value) if value.ndim == 0 else list(value)
    return out


def at_temperature(points, temp):
    """Parameters at temp from points [(temperature, parameters)] on one
    supply, linear between the two points that bracket temp."""
    if not points:
        raise DriftError("no points to interpolate between")
    ordered = sorted(points, key=lambda point: point[0])
    temps = [t for t, _ in ordered]
    if temp < temps[0] - SAME or temp > temps[-1] + SAME:
        raise DriftError(f"{temp:g} C lies outside the points' {temps[0]:g} to {temps[-1]:g} C")
    for (t_low, low), (t_up, up) in zip(ordered, ordered[1:]):
        if temp <= t_up + SAME:
            fraction = min(1.0, max(0.0, (temp - t_low) / (t_up - t_low)))
            break
    else:
        (t_low, low), (t_up, up), fraction = ordered[0], ordered[0], 0.0
    out = blend(low, up, fraction)
    out["about"] = (f"lane model parameters at {temp:g} C, linear in temperature between the points at "
                    f"{t_low:g} and {t_up:g} C (aldep.drift.at_temperature)")
    return out


# -----------------------------------------------------------------------------
# figures of the checkpoints
# -----------------------------------------------------------------------------
def worst_eye(checkpoints, kinds=("retrack",)):
    """Smallest width (UI) and height (mV) over the chosen checkpoints and
    every slicer of each, with the index of the checkpoint that set each."""
    width = height = None
    for index, point in enumerate(checkpoints):
        if point["kind"] not in kinds:
            continue
        eyes = point.get("eyes")
        if not eyes:
            raise DriftError(f"checkpoint {index} holds no eyes")
        for eye in eyes:
            if width is None or eye["width_ui"] < width[0]:
                width = (float(eye["width_ui"]), index)
            if height is None or eye["height_mv"] < height[0]:
                height = (float(eye["height_mv"]), index)
    if width is None:
        raise DriftError(f"no checkpoint of kind {', '.join(kinds)}")
    return width, height


def eye_restored(point, width_min=WIDTH_MIN_UI, height_min=HEIGHT_MIN_MV):
    return all(eye["width_ui"] >= width_min and eye["height_mv"] >= height_min for eye in point["eyes"])


def retrain_time(checkpoints, step_time, width_min=WIDTH_MIN_UI, height_min=HEIGHT_MIN_MV):
    """Time from the supply step to the first completed retrack after it at
    which every slicer's eye meets width_min and height_min; None if none does."""
    for point in sorted(checkpoints, key=lambda p: p["time"]):
        if point["kind"] == "retrack" and point["time"] >= step_time \
                and eye_restored(point, width_min, height_min):
            return point["time"] - step_time
    return None


# -----------------------------------------------------------------------------
# trace file
# -----------------------------------------------------------------------------
TRACE_KEYS = ("corner", "step_time", "samples", "checkpoints")
SAMPLE_KEYS = ("time", "temp", "vdd", "delay_code", "vref_codes")
CHECKPOINT_KEYS = ("kind", "time", "temp", "vdd", "delay_code", "vref_codes")


def check_trace(trace, eyes=True):
    """The trace as read, or DriftError when a key is missing or a value is
    not a finite number. With eyes set, every checkpoint after the supply
    step must hold its eyes."""
    if not isinstance(trace, dict):
        raise DriftError("the trace is not a table")
    missing = [key for key in TRACE_KEYS if key not in trace]
    if missing:
        raise DriftError(f"the trace has no {', '.join(missing)}")
    _finite(trace["step_time"], "step_time")
    for name, rows, keys in (("sample", trace["samples"], SAMPLE_KEYS),
                             ("checkpoint", trace["checkpoints"], CHECKPOINT_KEYS)):
        if not isinstance(rows, list) or not rows:
            raise DriftError(f"the trace holds no {name}s")
        for index, row in enumerate(rows):
            if not isinstance(row, dict) or any(key not in row for key in keys):
                raise DriftError(f"{name} {index} lacks one of {', '.join(keys)}")
            for key in keys[1 if name == "checkpoint" else 0:]:
                _finite(row[key], f"{name} {index} {key}")
            if eyes and name == "checkpoint" and row["kind"] != "trained":
                if not row.get("eyes"):
                    raise DriftError(f"checkpoint {index} holds no eyes")
                for eye in row["eyes"]:
                    _finite(eye.get("width_ui"), f"checkpoint {index} width_ui")
                    _finite(eye.get("height_mv"), f"checkpoint {index} height_mv")
    return trace


def _finite(value, what):
    values = value if isinstance(value, list) else [value]
    try:
        good = bool(values) and all(math.isfinite(float(v)) for v in values)
    except (TypeError, ValueError):
        good = False
    if not good:
        raise DriftError(f"{what} is not a finite number")


def read_trace(path, eyes=True):
    path = Path(path)
    try:
        trace = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DriftError(f"{path}: cannot be read as a drift trace ({error})") from error
    return check_trace(trace, eyes)
