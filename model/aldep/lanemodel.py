# -----------------------------------------------------------------------------
# lanemodel.py        Bit-by-bit lane model from block step responses
# -----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI          = 78.125e-12
RUN_CLASSES = 4                 # runs of 1, 2, 3 and 4 or more equal bits
VREF_CODES  = 64
HALF_CODES  = 256
DELAY_CODES = 128
JITTER_SPAN = 6.0               # sigmas of jitter kept inside the window
CROSSTALK_STREAM = 4096          # slots of the neighbours' crosstalk drawn per sampling instant


class ModelError(ValueError):
    pass


@dataclass
class Drift:
    """Shift of every sampling instant and of the pad voltage after training."""

    time_ps: float = 0.0
    level_mv: float = 0.0


# -----------------------------------------------------------------------------
# parameter checks
# -----------------------------------------------------------------------------
def _number(table, key, positive=False):
    try:
        value = float(table[key])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter {key!r} is missing or not a number") from error
    if not math.isfinite(value) or (positive and not value > 0):
        raise ModelError(f"parameter {key!r} = {value} is not usable")
    return value


def _array(table, key, length=None, rising=False):
    try:
        values = np.asarray(table[key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter {key!r} is missing or not numbers") from error
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {key!r} must be a finite list of two or more numbers")
    if length is not None and values.size != length:
        raise ModelError(f"parameter {key!r} holds {values.size} values, not {length}")
    if rising and np.any(np.diff(values) <= 0):
        raise ModelError(f"parameter {key!r} does not rise")
    return values


def _section(parameters, key):
    section = parameters.get(key)
    if not isinstance(section, dict):
        raise ModelError(f"parameter section {key!r} is missing")
    return section


# -----------------------------------------------------------------------------
# responses
# -----------------------------------------------------------------------------
class Responses:
    """Step responses on one time grid from a launch instant.

    Row r of the table holds response r at t = start + i*step; it is zero
    before start and holds its last value after the table ends.
    """

    def __init__(self, start, step, rows):
        self.start = float(start)
        self.step = float(step)
        self.table = np.asarray(rows, dtype=float)
        self.span = self.start + (self.table.shape[1] - 1) * self.step
        # a zero column ahead of the table, so a time before start reads zero
        self._padded = np.concatenate([np.zeros((self.table.shape[0], 1)), self.table], axis=1)

    def at(self, row, t):
        """Response row (array of row numbers) at times t (same shape)."""
        position = (np.asarray(t) - self.start) / self.step + 1.0
        position = np.clip(position, 0.0, self._padded.shape[1] - 1.0)
        low = np.minimum(position.astype(np.int64), self._padded.shape[1] - 2)
        frac = position - low
        flat = self._padded.ravel()
        base = row * self._padded.shape[1] + low
        return flat[base] * (1.0 - frac) + flat[base + 1] * frac


def _class_table():
    """Response row of the newest bit of a five-bit pattern (newest in bit 0):
    0 for no edge, 1..4 for a rising edge after a run of 1..4+ zeros, 5..8 for
    a falling edge after a run of 1..4+ ones."""
    table = np.zeros(32, dtype=np.int64)
    for pattern in range(32):
        history = [(pattern >> k) & 1 for k in range(5)]
        if history[0] == history[1]:
            continue
        run = 1
        while run < RUN_CLASSES and history[run + 1] == history[1]:
            run += 1
        table[pattern] = run if history[0] == 1 else RUN_CLASSES + run
    return table


CLASS_TABLE = _class_table()
PATTERN     = np.array([1, 2, 4, 8, 16])


def edge_classes(bits):
    """Response row of every bit (see _class_table). Bits before the first are
    taken equal to it."""
    bits = np.asarray(bits, dtype=np.int64)
    padded = np.concatenate((np.full(RUN_CLASSES, bits[0]), bits))
    return CLASS_TABLE[np.convolve(padded, PATTERN, "valid")]


# -----------------------------------------------------------------------------
# model
# -----------------------------------------------------------------------------
def _stream(bits):
    given = np.asarray(bits)
    if given.ndim != 1 or given.size == 0 or given.dtype.kind not in "biuf":
        raise ModelError("bits must be a non-empty stream of 0 and 1")
    if given.dtype.kind == "f":
        bad = np.count_nonzero((given != 0) & (given != 1))
    else:
        bad = np.count_nonzero(given.view(np.uint8) > 1) if given.dtype.kind in "bu" and given.itemsize == 1 \
            else np.count_nonzero((given < 0) | (given > 1))
    if bad:
        raise ModelError("bits must hold only 0 and 1")
    return given.astype(np.int64)


class LaneModel:
    """One DQ lane from the device's serialiser to the controller's slicers.

    The pad at dq_rx is VDDQ plus the step responses of every data edge,
    picked by the run before the edge, plus the aggressors' responses. Time
    zero is the bench clock edge that launches bit 0, and bit n launches at
    n*ui.
    """

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters must be a table")
        self.parameters = parameters
        self.about = str(parameters.get("about", ""))
        self.ui = _number(parameters, "ui", positive=True)
        self.vddq = _number(parameters, "vddq", positive=True)

        # data responses at dq_rx
        data = _section(parameters, "data")
        rows = [np.zeros(2)]
        for edge in ("rise", "fall"):
            table = _section(data, edge)
            rows += [_array(table, str(run)) for run in range(1, RUN_CLASSES + 1)]
        length = max(row.size for row in rows)
        rows = [np.concatenate([row, np.full(length - row.size, row[-1])]) for row in rows]
        self.swing = _number(data, "swing", positive=True)
        self.data = Responses(_number(data, "start"), _number(data, "step", positive=True), rows)

        # aggressors: response at the victim to each aggressor's rising step
        crosstalk = _section(parameters, "crosstalk")
        self.aggressor_shifts = [int(shift) for shift in crosstalk.get("shifts", ())]
        aggressors = crosstalk.get("rise")
        if not isinstance(aggressors, list) or len(aggressors) != len(self.aggressor_shifts):
            raise ModelError("crosstalk needs one rising response for each aggressor shift")
        rows = [np.asarray(_array({"r": row}, "r")) for row in aggressors]
        length = max((row.size for row in rows), default=2)
        rows = [np.concatenate([row, np.full(length - row.size, row[-1])]) for row in rows] or [np.zeros(2)]
        self.crosstalk = Responses(_number(crosstalk, "start"), _number(crosstalk, "step", positive=True), rows)

        # references, slicers and strobe
        self.taps = _array(parameters, "vref_taps", VREF_CODES, rising=True)
        slicer = _section(parameters, "slicer")
        self.noise = _number(slicer, "noise_sigma")
        self.worst_offset = _number(slicer, "worst_offset")
        if self.noise < 0:
            raise ModelError("the slicer noise sigma is negative")
        strobe = _section(parameters, "strobe")
        self.t0 = _number(strobe, "t0")
        self.tdly = _array(strobe, "tdly", DELAY_CODES)
        self.jitter = _number(strobe, "jitter_sigma")
        self.odd_skew = _array(strobe, "odd_skew", DELAY_CODES) if "odd_skew" in strobe else np.zeros(DELAY_CODES)
        if self.jitter < 0 or self.tdly[0] != 0.0:
            raise ModelError("the jitter sigma is negative or tdly(0) is not zero")

        # swing calibration
        cal = _section(parameters, "calibration")
        self.zq = _array(cal, "zq", HALF_CODES)
        self.cal_tap = _number(cal, "tap", positive=True)
        self.rcal = _number(cal, "rcal", positive=True)
        self.cal_offset = _number(cal, "offset")

        self._kernels = {}
        self._windows = {}
        self._parities = {}
        self.memory = self._memory()

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            parameters = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: cannot be read as lane model parameters ({error})") from error
        return cls(parameters)

    # -------------------------------------------------------------------------
    # timing
    # -------------------------------------------------------------------------
    def _arrival(self):
        """First instant after its launch at which any data step reaches 1% of the swing."""
        moved = np.abs(self.data.table) > 0.01 * self.swing
        first = np.flatnonzero(moved.any(axis=0))
        if first.size == 0:
            raise ModelError("no data response reaches 1% of the swing")
        return self.data.start + first[0] * self.data.step

    def _slot_origin(self, t0):
        """t0 moved by whole strobe periods so that every delay code samples
        before the next bit arrives. The strobe is periodic, so this only
        renames slots: slot k then decides bit k or an earlier one."""
        period = 2 * self.ui
        latest = self._arrival() + self.ui - JITTER_SPAN * self.jitter - self.tdly.max()
        return t0 - period * math.ceil((t0 - latest) / period)

    def _reach(self, lowest, highest, responses=None):
        """Bits before and after slot k whose responses (the data's unless
        given) can reach instants k*ui + lowest to k*ui + highest."""
        responses = self.data if responses is None else responses
        before = max(0, int(math.ceil((responses.span - lowest) / self.ui)))
        after = max(0, int(math.floor((highest - responses.start) / self.ui)))
        return before, after

    def _memory(self):
        self.slot_t0 = self._slot_origin(self.t0)
        margin = JITTER_SPAN * self.jitter
        before, _ = self._reach(self.slot_t0 + self.tdly.min() - margin, self.slot_t0 + self.tdly.max() + margin)
        return before + RUN_CLASSES + 1

    def vref(self, code):
        if not 0 <= int(code) < VREF_CODES or int(code) != code:
            raise ModelError(f"vref code {code} outside 0..{VREF_CODES - 1}")
        return float(self.taps[int(code)])

    def tdly_of(self, code):
        if not 0 <= int(code) < DELAY_CODES or int(code) != code:
            raise ModelError(f"delay code {code} outside 0..{DELAY_CODES - 1}")
        return float(self.tdly[int(code)])

    def sampling_instant(self, delay, drift=None):
        """Sampling instant of slot 0 without jitter, from the launch of bit 0."""
        shift = drift.time_ps * 1e-12 if drift is not None else 0.0
        return self.slot_t0 + self.tdly_of(delay) + shift

    # -------------------------------------------------------------------------
    # pad voltage
    # -------------------------------------------------------------------------
    def pad_voltage(self, bits, offsets, aggressors=None):
        """Pad voltage at dq_rx at instants k*ui + offsets[k] for every slot k.

        aggressors holds one bit stream per aggressor, as long as bits, or is
        None for quiet neighbours. Bits after the last are taken equal to it.
        """
        bits = _stream(bits)
        offsets = np.broadcast_to(np.asarray(offsets, dtype=float), bits.shape)
        if not np.all(np.isfinite(offsets)):
            raise ModelError("sampling offsets must be finite")
        before, after = self._reach(float(offsets.min()), float(offsets.max()))
        n = bits.size
        slots = np.arange(n)

        # window of bits per slot, padded with the first and last bit
        padded = np.concatenate([np.full(before + 1, bits[0]), bits, np.full(after, bits[-1])]).astype(np.int64)
        rows = edge_classes(padded)
        window = np.arange(-before, after + 1)
        index = slots[:, None] + window[None, :] + before + 1
        age = offsets[:, None] - window[None, :] * self.ui
        baseline = self.vddq - self.swing * (1 - padded[slots])
        v = baseline + self.data.at(rows[index], age).sum(axis=1)

        # aggressors: a linear bus, so a falling edge is the rising response negated
        if aggressors is not None:
            if len(aggressors) != len(self.aggressor_shifts):
                raise ModelError(f"{len(aggressors)} aggressor streams for {len(self.aggressor_shifts)} aggressors")
            before, after = self._reach(float(offsets.min()), float(offsets.max()), self.crosstalk)
            window = np.arange(-before, after + 1)
            index = slots[:, None] + window[None, :] + before + 1
            age = offsets[:, None] - window[None, :] * self.ui
            for number, stream in enumerate(aggressors):
                stream = _stream(stream)
                if stream.shape != bits.shape:
                    raise ModelError("each aggressor stream must be as long as bits")
                padded = np.concatenate([np.full(before + 1, stream[0]), stream, np.full(after, stream[-1])])
                edges = np.diff(padded, prepend=padded[0])
                response = self.crosstalk.at(np.full(index.shape, number), age)
                v += (edges[index] * response).sum(axis=1)
        return v

    def _kernel(self, instant):
        """Responses at the ages of every window bit for a sampling instant,
        as level + 1j * slope, and a long stretch of the neighbours' crosstalk
        there; kept for the next call at the same instant."""
        key = round(instant * 1e18)
        kernel = self._kernels.get(key)
        if kernel is not None:
            return kernel
        margin = JITTER_SPAN * self.jitter
        before, after = self._reach(instant - margin, instant + margin)
        ages = instant - np.arange(-before, after + 1) * self.ui
        width = ages.size
        h = 0.5e-12
        rows = np.arange(self.data.table.shape[0])[:, None]
        shape = (rows.size, width)
        level = self.data.at(np.broadcast_to(rows, shape), np.broadcast_to(ages, shape))
        slope = (self.data.at(np.broadcast_to(rows, shape), np.broadcast_to(ages + h, shape))
                 - self.data.at(np.broadcast_to(rows, shape), np.broadcast_to(ages - h, shape))) / (2 * h)

        # The neighbours run their own random data: their crosstalk at this
        # instant is drawn once as a stream, and each call reads a stretch of it.
        stream = np.zeros(CROSSTALK_STREAM)
        if self.aggressor_shifts:
            draw = np.random.default_rng(key % (2 ** 32))
            neighbours = draw.integers(0, 2, (len(self.aggressor_shifts), CROSSTALK_STREAM))
            quiet = np.zeros(CROSSTALK_STREAM, dtype=np.int64)
            stream = (self.pad_voltage(quiet, instant, list(neighbours))
                      - self.pad_voltage(quiet, instant, None))
        kernel = (before, after, (level + 1j * slope).ravel(), np.arange(width), stream)
        if len(self._kernels) > 4 * DELAY_CODES:
            self._kernels.clear()
        self._kernels[key] = kernel
        return kernel

    def _window(self, n, before, width):
        """Index of every window bit of every slot into the padded stream's rows."""
        key = (n, width)
        window = self._windows.get(key)
        if window is None:
            window = np.arange(n)[:, None] + np.arange(1, width + 1)[None, :]
            self._windows[key] = window
        return window

    # -------------------------------------------------------------------------
    # decisions
    # -------------------------------------------------------------------------
    def decisions(self, bits, vref_e, vref_o, delay, rng, offset_e=0.0, offset_o=0.0, drift=None):
        """Slicer decisions at every slot of the stream, even slots on the even
        slicer. The neighbours carry independent random data.

        Jitter of a few ps, and the odd clock's skew, move each sample along
        the responses' local slope, so the window is looked up once per
        sampling instant.
        """
        bits = _stream(bits)
        n = bits.size
        instant = self.sampling_instant(delay, drift)
        before, after, kernel, columns, crosstalk = self._kernel(instant)
        width = columns.size
        draws = rng.standard_normal((2, n))
        moved = self.jitter * draws[0] + self.odd_skew[delay] * self._parity(n)

        # victim: response row of every window bit, from its five-bit pattern
        lead = before + 1 + RUN_CLASSES
        padded = np.empty(lead + n + after, dtype=np.int64)
        padded[:lead] = bits[0]
        padded[lead:lead + n] = bits
        padded[lead + n:] = bits[-1]
        rows = CLASS_TABLE[np.convolve(padded, PATTERN, "valid")]
        total = kernel[rows[self._window(n, before, width)] * width + columns].sum(axis=1)
        v = (self.vddq - self.swing) + self.swing * padded[RUN_CLASSES:RUN_CLASSES + n]
        v = v + total.real + moved * total.imag

        # neighbours and drift
        if n < CROSSTALK_STREAM:
            start = int(rng.random() * (CROSSTALK_STREAM - n))
            v += crosstalk[start:start + n]
        else:
            v += np.resize(crosstalk, n)
        if drift is not None:
            v += drift.level_mv * 1e-3

        # thresholds
        even = self.vref(vref_e) + float(offset_e)
        odd = self.vref(vref_o) + float(offset_o)
        threshold = even + (odd - even) * self._parity(n) + self.noise * draws[1]
        return (v > threshold).astype(np.uint8)

    def _parity(self, n):
        parity = self._parities.get(n)
        if parity is None:
            parity = (np.arange(n) % 2).astype(float)
            self._parities[n] = parity
        return parity

    # -------------------------------------------------------------------------
    # swing calibration
    # -------------------------------------------------------------------------
    def zq_level(self, half_code, rcal_scale=1.0):
        """Replica pin voltage; the replica is a current source, so its current
        is taken from the table and the resistor scaled."""
        if not 0 <= int(half_code) < HALF_CODES or int(half_code) != half_code:
            raise ModelError(f"replica code {half_code} outside 0..{HALF_CODES - 1}")
        if not rcal_scale > 0:
            raise ModelError(f"resistor scale {rcal_scale} must be positive")
        current = (self.vddq - self.zq[int(half_code)]) / self.rcal
        return max(0.0, self.vddq - current * self.rcal * rcal_scale)

    def cal_q(self, half_code, swap, offset=0.0, rcal_scale=1.0):
        zq = self.zq_level(half_code, rcal_scale)
        inp, inn = (zq, self.cal_tap) if not swap else (self.cal_tap, zq)
        return int(inp > inn + offset)


# -----------------------------------------------------------------------------
# synthetic parameters
# -----------------------------------------------------------------------------
def _smooth_step(t, centre, width):
    return 0.5 * (1.0 + np.tanh((t - centre) / (width / 3.0)))


def synthetic(vddq=0.7, swing=0.25):
    """Plausible tt parameters made from closed-form shapes, for the logic
    bench before a transistor characterisation exists.

    Each step arrives 170 ps after its launch edge, reaches about 80% of the
    swing in its first UI with the emphasis legs, and settles over three UI.
    A leg after a short run gives a smaller boost.
    """
    step = 1e-12
    start = 150e-12
    t = start + np.arange(600) * step
    arrive = 170e-12
    data = {"start": start, "step": step, "swing": swing, "rise": {}, "fall": {}}
    for run in range(1, RUN_CLASSES + 1):
        boost = 0.10 + 0.03 * (run - 1)
        shape = (0.70 * _smooth_step(t, arrive, 30e-12)
                 + boost * _smooth_step(t, arrive, 30e-12) * (1 - _smooth_step(t, arrive + 1.6 * UI, 30e-12))
                 + 0.30 * _smooth_step(t, arrive + UI, 40e-12))
        shape = np.where(t > arrive + 4 * UI, 1.0, shape)
        data["rise"][str(run)] = list(np.round(swing * shape, 7))
        data["fall"][str(run)] = list(np.round(-swing * 0.98 * shape - swing * 0.02 * _smooth_step(t, arrive, 30e-12), 7))

    # crosstalk: a near-end bump and its far-end derivative, about 4 mV
    crosstalk_t = 50e-12 + np.arange(200) * step
    bump = 0.004 * np.exp(-((crosstalk_t - 110e-12) / 20e-12) ** 2)
    crosstalk = {"start": 50e-12, "step": step, "shifts": [40, 80],
                 "rise": [list(np.round(bump, 7)), list(np.round(0.8 * bump, 7))]}

    taps = [vddq * (0.6 + 0.3 * code / 63) for code in range(VREF_CODES)]
    strobe_delay = 150e-12 + 1.07e-12 * np.arange(DELAY_CODES)
    # The strobe rises at odd launch boundaries, so clk_e follows bit 1's.
    t0 = UI + strobe_delay[0]
    replica = 0.5 * swing / (80.0 / 2)
    current = replica * (0.5 + 1.1 * np.arange(HALF_CODES) / (HALF_CODES - 1))
    return {
        "about": "synthetic tt lane model: closed-form shapes from aldep.lanemodel.synthetic(), no simulation",
        "corner": "tt",
        "ui": UI,
        "vddq": vddq,
        "data": data,
        "crosstalk": crosstalk,
        "vref_taps": list(np.round(taps, 7)),
        "slicer": {"noise_sigma": 1.0e-3, "noise_source": "synthetic", "worst_offset": 0.03},
        "strobe": {"t0": t0, "tdly": list(np.round(strobe_delay - strobe_delay[0], 15)), "jitter_sigma": 0.8e-12},
        "calibration": {"zq": list(np.round(vddq - current * 80.0, 7)), "tap": 0.643 * vddq, "rcal": 80.0,
                        "offset": 0.0},
    }


def write_parameters(parameters, path):
    """JSON with the "about" line first, so the file's first line says how it was made."""
    keys = ["about"] + [key for key in parameters if key != "about"]
    lines = [f"{json.dumps(key)}: {json.dumps(parameters[key])}" for key in keys]
    Path(path).write_text("{" + ",\n ".join(lines) + "}\n")
    return Path(path)
