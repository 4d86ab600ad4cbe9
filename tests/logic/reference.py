# ---------------------------------------------------------------------------
# reference.py       Checker counts and eye centres the logic must match
# ---------------------------------------------------------------------------
import numpy as np

# order, tap of each PRBS: b(n) = b(n-tap) xor b(n-order) on one slicer's bits
RECURRENCE = {7: (7, 6), 15: (15, 14)}

# longest run of equal bits in a PRBS: order ones, order-1 zeros
LONGEST_RUN = {7: 7, 15: 15}


def slicer_streams(bits):
    """Even and odd slicers' own bits of a lane's stream."""
    bits = np.asarray(bits, dtype=np.uint8)
    return bits[0::2], bits[1::2]


def run_lengths(stream):
    """Length of the run of equal bits that ends at each bit."""
    stream = np.asarray(stream, dtype=np.uint8)
    runs = np.ones(stream.size, dtype=int)
    for m in range(1, stream.size):
        if stream[m] == stream[m - 1]:
            runs[m] = runs[m - 1] + 1
    return runs


def checker_misses(stream, prbs=7):
    """Bits j >= order that one slicer's checker counts as errors.

    A bit is wrong when it breaks b(j) = b(j-tap) xor b(j-order), or when it
    ends a run of equal bits longer than the PRBS holds.
    """
    order, tap = RECURRENCE[prbs]
    stream = np.asarray(stream, dtype=np.uint8)
    if stream.ndim != 1 or not np.isin(stream, (0, 1)).all():
        raise ValueError("a slicer stream is a 1-D run of 0 and 1")
    if stream.size <= order:
        return np.zeros(0, dtype=int)
    predicted = stream[order - tap:-tap] ^ stream[:-order]
    wrong = (stream[order:] != predicted) | (run_lengths(stream)[order:] > LONGEST_RUN[prbs])
    return order + np.flatnonzero(wrong)


def slicer_errors(bits, prbs=7):
    """Checker counts of the even and odd slicer over a lane's stream."""
    return tuple(len(checker_misses(stream, prbs)) for stream in slicer_streams(bits))


def byte_errors(values, prbs=7):
    """Errors that one lane's checker finds in each byte it takes, as rows
    (even, odd); byte bit 0 is the earliest bit."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or ((values < 0) | (values > 255)).any():
        raise ValueError("a lane's bytes are a 1-D run of values 0 to 255")
    bits = np.unpackbits(values.astype(np.uint8)[:, None], axis=1, bitorder="little").ravel()
    rows = np.zeros((values.size, 2), dtype=int)
    for parity, stream in enumerate(slicer_streams(bits)):
        for j in checker_misses(stream, prbs):
            rows[(2 * j + parity) // 8, parity] += 1
    return rows


def window_counts(samples, prbs=7, limit=0xFFFF):
    """Each slicer's count over the window in a run of receive cycles.

    samples holds (bytes of every lane, count, clear) of each cycle, as the
    checker takes them at its clock edge. A clear empties the counts, so only
    the counted bytes after the last clear add up. Returns the counts, slicer
    0 first, the counted flags, and each lane's byte errors.
    """
    if not samples:
        raise ValueError("no receive cycles recorded")
    lanes = len(samples[0][0])
    if lanes == 0 or any(len(bytes_) != lanes for bytes_, _, _ in samples):
        raise ValueError("every cycle must hold one byte of each lane")
    count = np.array([bool(c) for _, c, _ in samples])
    clear = np.flatnonzero([bool(c) for _, _, c in samples])
    counted = count.copy()
    if clear.size:
        counted[:clear[-1] + 1] = False
    errors = [byte_errors([bytes_[lane] for bytes_, _, _ in samples], prbs) for lane in range(lanes)]
    counts = [min(int(rows[counted, parity].sum()), limit) for rows in errors for parity in (0, 1)]
    return counts, counted, errors


def code_moves(codes, counting, ready):
    """Moves of per-slicer codes sampled once a word, sorted by when they come.

    codes holds one row of codes a word, counting whether a count window was
    open and ready whether user words were flowing. A move after a burst's
    last count window re-centres a code. Returns the re-centring moves of one
    step, those of more than one step as (word, slicer, size), and the moves
    made while user words flowed.
    """
    codes = np.asarray(codes, dtype=int)
    counting = np.asarray(counting, dtype=bool)
    ready = np.asarray(ready, dtype=bool)
    if codes.ndim != 2 or codes.shape[0] < 2 or not counting.shape == ready.shape == (codes.shape[0],):
        raise ValueError("codes need one row a word, beside one count and one ready flag a word")
    ahead = np.zeros(codes.shape[0], dtype=bool)
    window = False
    for k in reversed(range(codes.shape[0])):
        window = (window and not ready[k]) or counting[k]
        ahead[k] = window
    steps, jumps, user = 0, [], 0
    for k in range(1, codes.shape[0]):
        for slicer in np.flatnonzero(codes[k] != codes[k - 1]):
            size = abs(int(codes[k, slicer]) - int(codes[k - 1, slicer]))
            if ready[k - 1] and ready[k]:
                user += 1
            elif not ahead[k - 1]:
                if size == 1:
                    steps += 1
                else:
                    jumps.append((k, int(slicer), size))
    return steps, jumps, user


# ---------------------------------------------------------------------------
# eye centres from the model alone
# ---------------------------------------------------------------------------
LAGS  = range(-16, 25)        # sent bit k - lag decided at slot k
LEAD  = 48                    # bits of rest ahead of the pattern
TAIL  = 16                    # last slots left out, since they see no later bits


def slot_passes(sent, decided, start, parity, lags=LAGS):
    """Whether one slicer's slots all match the sent bits at one lag."""
    slots = np.arange(start + parity, len(decided) - TAIL, 2)
    for lag in lags:
        if slots[0] - lag < 0 or slots[-1] - lag >= len(sent):
            continue
        if np.array_equal(decided[slots], sent[slots - lag]):
            return True
    return False


def pass_map(model, sent, points, offsets, seed, drift=None):
    """Pass flags of the even and odd slicer at each (vref_e, vref_o, delay) point."""
    start = LEAD + LEAD % 2
    flags = []
    for index, (vref_e, vref_o, delay) in enumerate(points):
        rng = np.random.default_rng([seed, index])
        decided = np.asarray(model.decisions(sent, vref_e, vref_o, delay, rng,
                                             offset_e=offsets[0], offset_o=offsets[1], drift=drift))
        flags.append((slot_passes(sent, decided, start, 0), slot_passes(sent, decided, start, 1)))
    return np.array(flags, dtype=bool).reshape(len(points), 2)


def bit_lag(model, sent, delay, seed, vref=46, lags=LAGS):
    """The one lag at which both slicers decide every slot right at a delay
    code, or None; a lane with a larger lag takes a larger bit slip."""
    start = LEAD + LEAD % 2
    decided = np.asarray(model.decisions(sent, vref, vref, delay, np.random.default_rng(seed)))
    slots = np.arange(start, len(decided) - TAIL)
    found = [lag for lag in lags
             if slots[0] - lag >= 0 and slots[-1] - lag < len(sent)
             and np.array_equal(decided[slots], np.asarray(sent)[slots - lag])]
    return found[0] if len(found) == 1 else None


def widest_run(flags, around=None):
    """(first, last) of the widest run of True, or of the one holding around."""
    flags = list(np.asarray(flags, dtype=bool)) + [False]
    runs, first = [], None
    for index, flag in enumerate(flags):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            runs.append((first, index - 1))
            first = None
    if around is not None:
        runs = [run for run in runs if run[0] <= around <= run[1]] or runs
    if not runs:
        return None
    return max(runs, key=lambda run: (run[1] - run[0], -run[0]))


def centre(run):
    return None if run is None else (run[0] + run[1]) / 2


def vref_runs(model, sent, delay, offsets, seed, drift=None, codes=64, beyond=32):
    """Widest passing vref interval of the even and odd slicer at one delay.

    An interval that reaches code 0 or the top code is followed past the end
    of the ladder by moving the slicer's offset one step at a time instead,
    so its ends, and so its centre, may lie outside 0..codes-1.
    """
    flags = pass_map(model, sent, [(code, code, delay) for code in range(codes)], offsets, seed, drift)
    step = model.vref(codes - 1) - model.vref(codes - 2)
    runs = []
    for parity in (0, 1):
        run = widest_run(flags[:, parity])
        if run is not None:
            low, high = run
            for end, sign in ((0, 1), (codes - 1, -1)):
                if (low if sign > 0 else high) != end:
                    continue
                for k in range(1, beyond + 1):
                    # a code past the top is a higher threshold, so a larger offset
                    shifted = [offsets[0], offsets[1]]
                    shifted[parity] -= sign * k * step
                    if not pass_map(model, sent, [(end, end, delay)], shifted, seed, drift)[0, parity]:
                        break
                    if sign > 0:
                        low = -k
                    else:
                        high = end + k
            run = (low, high)
        runs.append(run)
    return runs[0], runs[1]


def delay_flags(model, sent, vref_e, vref_o, offsets, seed, drift=None, codes=128):
    """Delay codes at which both slicers of a lane pass at their own vref."""
    flags = pass_map(model, sent, [(vref_e, vref_o, code) for code in range(codes)], offsets, seed, drift)
    return flags[:, 0] & flags[:, 1]
