# -----------------------------------------------------------------------------
# stateye.py          Statistical and same-bits eyes of the lane model
# -----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from .eye import measure_eye
from .lanemodel import CLASS_TABLE, ModelError, _stream

NOISE_MV  = 3.0                 # assumed rms noise at the slicer input
JITTER_PS = 0.8                 # assumed rms random jitter
BER       = 1e-12
PHASES    = 64                  # sampling phases per UI
BIN       = 0.25e-3             # volts per histogram bin


@dataclass(frozen=True)
class StatEye:
    """Eye at a bit error ratio through one sampling point (volts, UI)."""

    height: float
    width_ui: float
    ber: float
    noise_mv: float
    jitter_ps: float
    centre: float               # middle of the opening through the threshold
    best_phase: float           # phase of the tallest opening, seconds after the instant


# -----------------------------------------------------------------------------
# same-bits eye
# -----------------------------------------------------------------------------
def lane_aggressors(model, bits):
    """Aggressor streams as the lane bench drives them: the victim's bits
    shifted by each aggressor's shift."""
    return [np.roll(bits, -shift) for shift in model.aggressor_shifts]


def model_waveform(model, bits, aggressors=None, step=1e-12):
    """Pad voltage at dq_rx over the whole stream, bit 0 launched at time zero."""
    bits = _stream(bits)
    if aggressors is None:
        aggressors = lane_aggressors(model, bits)
    phases = np.arange(0.0, model.ui, step)
    v = np.stack([model.pad_voltage(bits, phase, aggressors) for phase in phases], axis=1)
    t = np.arange(bits.size)[:, None] * model.ui + phases[None, :]
    return t.ravel(), v.ravel()


def same_bits_eye(model, bits, skip=16, max_latency_ui=40):
    """The model's inner eye for the bits a transistor run carried, measured as
    the lane measures its own (aldep.eye.measure_eye, bit i launched at
    i*ui), with the lane's aggressor patterns."""
    t, v = model_waveform(model, bits)
    return measure_eye(t, v, _stream(bits), model.ui, 0.0, skip=skip, max_latency_ui=max_latency_ui)


# -----------------------------------------------------------------------------
# statistical eye
# -----------------------------------------------------------------------------
def _window_levels(model, ages, aggressor_ages=None):
    """Response of every row at each age, and the aggressors' pulse responses
    at theirs (the same ages unless given)."""
    rows = np.arange(model.data.table.shape[0])[:, None]
    shape = (rows.size, ages.size)
    levels = model.data.at(np.broadcast_to(rows, shape), np.broadcast_to(ages, shape))
    aggressor_ages = ages if aggressor_ages is None else aggressor_ages
    pulses = []
    for number in range(len(model.aggressor_shifts)):
        row = np.full(aggressor_ages.shape, number)
        pulses.append(model.crosstalk.at(row, aggressor_ages) - model.crosstalk.at(row, aggressor_ages - model.ui))
    return levels, pulses


def _transitions():
    """Arrays over the 32 transitions of the last-four-bits trellis: state,
    new bit, new state and response row, and for each new state the two
    transitions that reach it."""
    state = np.arange(32) >> 1
    bit = np.arange(32) & 1
    pattern = ((state << 1) | bit) & 31
    after = pattern & 15
    row = CLASS_TABLE[pattern]
    pairs = np.array([np.flatnonzero(after == target) for target in range(16)])
    return state, bit, after, row, pairs


STATE, BIT, AFTER, ROW, PAIRS = _transitions()


def _bounds(model, levels, cursor):
    """Lowest one and highest zero at the cursor over every pattern, without
    noise, and the lowest and highest level of any pattern."""
    start = model.vddq - model.swing * (1 - (np.arange(16) & 1))
    low = np.stack([start, np.full(16, np.inf)])
    high = np.stack([start, np.full(16, -np.inf)])
    for w in range(levels.shape[1]):
        step = levels[ROW, w]
        low_in, high_in = low[:, STATE] + step, high[:, STATE] + step
        if w == cursor:
            low_in = np.stack([np.where(BIT == flag, low_in.min(axis=0), np.inf) for flag in (0, 1)])
            high_in = np.stack([np.where(BIT == flag, high_in.max(axis=0), -np.inf) for flag in (0, 1)])
        low = low_in[:, PAIRS].min(axis=2)
        high = high_in[:, PAIRS].max(axis=2)
    return float(low[1].min()), float(high[0].max()), float(low.min()), float(high.max())


def _shift_add(target, source, shift, weight):
    """target += weight * source moved by shift bins (fractional shifts split
    between the two nearest bins, so the mean is kept)."""
    whole = math.floor(shift)
    frac = shift - whole
    for move, share in ((whole, 1.0 - frac), (whole + 1, frac)):
        if share == 0.0:
            continue
        if move >= 0:
            target[..., move:] += weight * share * source[..., :source.shape[-1] - move]
        else:
            target[..., :move] += weight * share * source[..., -move:]


def _pattern_histograms(model, levels, cursor, grid):
    """Histograms of the pad voltage over every bit pattern of the window,
    for the cursor bit at 0 and at 1 (each holding half the probability)."""
    bins = grid.size
    hist = np.zeros((2, 16, bins))
    start = model.vddq - model.swing * (1 - (np.arange(16) & 1))
    for state in range(16):
        _shift_add(hist[0, state], _unit(bins), (start[state] - grid[0]) / BIN, 1.0 / 16)
    transitions = list(zip(STATE, BIT, AFTER, ROW))
    for w in range(levels.shape[1]):
        new = np.zeros_like(hist)
        for state, bit, after, row in transitions:
            shift = levels[row, w] / BIN
            if w == cursor:
                _shift_add(new[bit, after], hist[0, state] + hist[1, state], shift, 0.5)
            else:
                _shift_add(new[:, after], hist[:, state], shift, 0.5)
        hist = new
    return hist[0].sum(axis=0), hist[1].sum(axis=0)


def _unit(bins):
    unit = np.zeros(bins)
    unit[0] = 1.0
    return unit


def _spread(pulses, noise):
    """Kernel of the aggressors' independent bits and the Gaussian noise on the bin grid."""
    reach = int(math.ceil((sum(np.abs(p).sum() for p in pulses) + 8 * noise) / BIN)) + 2
    kernel = np.zeros(2 * reach + 1)
    kernel[reach] = 1.0
    for pulse in pulses:
        for value in pulse:
            moved = np.zeros_like(kernel)
            _shift_add(moved, kernel, value / BIN, 1.0)
            kernel = 0.5 * (kernel + moved)
    if noise > 0:
        offsets = np.arange(-reach, reach + 1) * BIN
        gauss = np.exp(-0.5 * (offsets / noise) ** 2)
        kernel = np.convolve(kernel, gauss / gauss.sum(), "same")
    return kernel


def _convolve(hist, kernel):
    size = hist.size + kernel.size - 1
    length = 1 << (size - 1).bit_length()
    out = np.fft.irfft(np.fft.rfft(hist, length) * np.fft.rfft(kernel, length), length)[:size]
    reach = kernel.size // 2
    return np.clip(out[reach:reach + hist.size], 0.0, None)


def _jitter_weights(step, jitter):
    if jitter <= 0:
        return np.array([1.0])
    reach = max(1, int(math.ceil(6 * jitter / step)))
    offsets = np.arange(-reach, reach + 1) * step
    weights = np.exp(-0.5 * (offsets / jitter) ** 2)
    return weights / weights.sum()


def _run(mask, centre):
    """Length of the run of True in mask through index centre."""
    if not mask[centre]:
        return 0
    first = last = centre
    while first > 0 and mask[first - 1]:
        first -= 1
    while last < mask.size - 1 and mask[last + 1]:
        last += 1
    return last - first + 1


def cursor_lag(model, instant):
    """Whole bits between a slot and the bit it decides: the lag whose bit
    has the widest opening without noise at that instant."""
    best = None
    for lag in range(0, max(0, int(math.ceil((model.data.span - instant) / model.ui))) + 1):
        age = instant + lag * model.ui
        before, after = model._reach(age, age)
        window = np.arange(-before, after + 1)
        levels, _ = _window_levels(model, age - window * model.ui)
        low, high, _, _ = _bounds(model, levels, int(np.flatnonzero(window == 0)[0]))
        if best is None or low - high > best[0]:
            best = (low - high, lag)
    return best[1]


def error_map(model, instant, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, phases=PHASES):
    """Bit error ratio over phase and threshold around a sampling instant (the
    slot's instant after its launch): phase offsets from the instant (s), the
    threshold grid at the pad (V) and the ratio, one row a phase.

    The pad voltage of every pattern of the responses' memory is found per
    phase by a trellis over the last four bits, since a response depends on
    the run before its edge; the aggressors' independent bits and Gaussian
    noise are convolved in, and the error ratio is convolved over phase with
    Gaussian jitter. Phases span one UI either side of the instant for the
    bit that the slot decides, and phases is their number per UI.
    """
    if not (noise_mv >= 0 and jitter_ps >= 0 and phases >= 8):
        raise ModelError("the error map needs noise and jitter >= 0 and 8 phases or more")
    noise, jitter = noise_mv * 1e-3, jitter_ps * 1e-12
    lag = cursor_lag(model, instant)
    step = model.ui / phases
    ages = instant + lag * model.ui + np.arange(-phases, phases + 1) * step
    before, after = model._reach(float(ages.min()), float(ages.max()))
    window = np.arange(-before, after + 1)
    cursor = int(np.flatnonzero(window == 0)[0])

    # voltage grid from the noiseless extremes
    first, last = model._reach(float(ages.min()), float(ages.max()), model.crosstalk)
    aggressor_window = np.arange(-first, last + 1)
    per_phase = [_window_levels(model, age - window * model.ui, age - aggressor_window * model.ui) for age in ages]
    extremes = []
    for levels, _ in per_phase:
        extremes += list(_bounds(model, levels, cursor)[2:])
    spread = _spread(per_phase[0][1], noise).size * BIN
    grid = np.arange(min(extremes) - spread, max(extremes) + spread, BIN)

    # error ratio over phase and threshold, the cursor bit fixed
    errors = np.empty((ages.size, grid.size))
    for p, (levels, pulses) in enumerate(per_phase):
        zeros, ones = _pattern_histograms(model, levels, cursor, grid)
        kernel = _spread(pulses, noise)
        zeros, ones = _convolve(zeros, kernel), _convolve(ones, kernel)
        errors[p] = np.cumsum(ones) - ones + np.cumsum(zeros[::-1])[::-1] - zeros
        errors[p] += 0.5 * (ones + zeros)
    weights = _jitter_weights(step, jitter)
    reach = weights.size // 2
    padded = np.pad(errors, ((reach, reach), (0, 0)), mode="edge")
    errors = sum(weight * padded[k:k + ages.size] for k, weight in enumerate(weights))

    return np.arange(-phases, phases + 1) * step, grid, errors


def bathtub(model, instant, threshold, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, phases=PHASES):
    """Bit error ratio against sampling phase at one threshold (V at the pad):
    phase offsets from the instant (s) and the ratio at each."""
    offsets, grid, errors = error_map(model, instant, noise_mv, jitter_ps, phases)
    if not grid[0] <= threshold <= grid[-1]:
        raise ModelError(f"threshold {threshold:.4f} V is outside the pad's levels")
    level = int(round((threshold - grid[0]) / BIN))
    return offsets, errors[:, level]


def statistical_eye(model, instant, threshold, noise_mv=NOISE_MV, jitter_ps=JITTER_PS,
                    ber=BER, phases=PHASES):
    """Eye at the bit error ratio ber through a sampling point: instant is the
    slot's sampling instant after its launch (model.sampling_instant), and
    threshold the slicer's threshold at the pad (vref plus its offset). The
    ratio comes from error_map.
    """
    if not (noise_mv >= 0 and jitter_ps >= 0 and 0 < ber < 0.5 and phases >= 8):
        raise ModelError("the statistical eye needs noise and jitter >= 0, 0 < ber < 0.5 and 8 phases or more")
    step = model.ui / phases
    _, grid, errors = error_map(model, instant, noise_mv, jitter_ps, phases)

    # contour through the sampling point
    centre_phase = phases
    level = int(np.clip(round((threshold - grid[0]) / BIN), 0, grid.size - 1))
    open_ = errors <= ber
    height = _run(open_[centre_phase], level) * BIN
    width = _run(open_[:, level], centre_phase) / phases
    tallest = [_run(row, int(np.argmin(row_errors))) for row, row_errors in zip(open_, errors)]
    best = int(np.argmax(tallest))
    row = open_[centre_phase]
    centre = float(grid[level])
    if row[level]:
        first = level - np.flatnonzero(~row[:level][::-1])[0] if (~row[:level]).any() else 0
        centre = float(grid[first] + height / 2 - BIN / 2)
    return StatEye(height=float(height), width_ui=float(width), ber=ber, noise_mv=noise_mv, jitter_ps=jitter_ps,
                   centre=centre, best_phase=float((best - centre_phase) * step))


def opening(offsets, ratio, ber=BER):
    """Early and late edges (s, from the sampling instant) of the opening at
    ber through offset zero of a bathtub, each interpolated in log ratio
    between the two phases either side of it."""
    offsets = np.asarray(offsets, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ratio.shape or offsets.size < 3:
        raise ModelError("a bathtub needs matching phase offsets and ratios, three or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ratio))) or np.any(np.diff(offsets) <= 0):
        raise ModelError("a bathtub holds non-finite values or phases that do not rise")
    if np.any(ratio < 0) or not 0 < ber < 0.5:
        raise ModelError("a bathtub's ratios must not be negative, and 0 < ber < 0.5")
    centre = int(np.argmin(np.abs(offsets)))
    if ratio[centre] > ber:
        raise ModelError(f"the bathtub is above {ber:g} at the sampling instant")
    level = math.log10(ber)
    logs = np.log10(np.maximum(ratio, 1e-300))

    def edge(indices):
        inside = centre
        for index in indices:
            if ratio[index] > ber:
                share = (level - logs[inside]) / (logs[index] - logs[inside])
                return float(offsets[inside] + share * (offsets[index] - offsets[inside]))
            inside = index
        raise ModelError(f"the bathtub stays below {ber:g} to the end of its span")

    return edge(range(centre - 1, -1, -1)), edge(range(centre + 1, offsets.size))
