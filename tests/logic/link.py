# ---------------------------------------------------------------------------
# link.py            Byte's analog side closed around the lane model
# ---------------------------------------------------------------------------
import numpy as np

LANES     = 8
WORD      = 16
SLICERS   = 2 * LANES
VREF_BITS = 6


# ---------------------------------------------------------------------------
# vectors and words
# ---------------------------------------------------------------------------
# Lane l's word sits at bits [WORD*l + WORD-1 : WORD*l] of a byte vector, and
# bit i of a word is the i-th bit on the wire, so bit 0 is sent first.

def lane_words(vector, lanes=LANES, width=WORD):
    """Split a byte vector into its lanes' words, lane 0 first."""
    vector = int(vector)
    if vector < 0 or vector >> (lanes * width):
        raise ValueError(f"vector {vector:#x} does not fit {lanes} words of {width} bits")
    mask = (1 << width) - 1
    return [(vector >> (width * lane)) & mask for lane in range(lanes)]


def pack_words(words, width=WORD):
    """Byte vector from the lanes' words, lane 0 first."""
    vector = 0
    for lane, word in enumerate(words):
        word = int(word)
        if not 0 <= word < 1 << width:
            raise ValueError(f"word {word:#x} of lane {lane} does not fit {width} bits")
        vector |= word << (width * lane)
    return vector


def vector_bits(vector, lanes=LANES, width=WORD):
    """Each lane's bits of a byte vector in wire order, one row a lane."""
    vector = int(vector)
    if vector < 0 or vector >> (lanes * width):
        raise ValueError(f"vector {vector:#x} does not fit {lanes} words of {width} bits")
    raw = np.frombuffer(vector.to_bytes((lanes * width + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")[:lanes * width].reshape(lanes, width)


def bits_vector(rows):
    """Byte vector from each lane's bits in wire order."""
    rows = np.asarray(rows, dtype=np.uint8)
    if rows.ndim != 2 or rows.shape[1] != WORD or (rows > 1).any():
        raise ValueError(f"lane bits must be rows of {WORD} zeros and ones")
    return int.from_bytes(np.packbits(rows.ravel(), bitorder="little").tobytes(), "little")


def vref_fields(vector, slicers=SLICERS, width=VREF_BITS):
    """Per-slicer codes from a packed code vector, slicer 0 in the low bits.

    Slicer 2l is lane l's even slicer and slicer 2l+1 its odd one.
    """
    return lane_words(vector, slicers, width)


# ---------------------------------------------------------------------------
# one lane
# ---------------------------------------------------------------------------
IDLE = np.ones(WORD, dtype=np.uint8)       # pad high, the bus at rest


class Lane:
    """One lane's pad and slicers: two offsets, a noise stream, its words in flight.

    The history holds an even number of bits, so slot parity, and so which
    slicer decides a bit, holds from batch to batch.
    """

    def __init__(self, model, rng, offset_e=0.0, offset_o=0.0, skew=0):
        if skew < 0:
            raise ValueError(f"skew {skew} must not be negative")
        self.rng      = rng
        self.offsets  = (float(offset_e), float(offset_o))
        self.keep     = int(model.memory) + int(model.memory) % 2
        self.history  = np.ones(self.keep, dtype=np.uint8)
        self.line     = np.ones(skew, dtype=np.uint8)     # whole bits of extra flight
        self.pending  = []                 # (bits, settings) sent, not yet decided
        self.ready    = []                 # decided words, oldest first
        self.stuck    = [None, None]       # even, odd: None, 0 or 1
        self.flips    = []                 # masks for the coming output words

    def take(self, sent, settings):
        if len(sent) != WORD:
            raise ValueError(f"a word holds {WORD} bits, not {len(sent)}")
        if self.line.size:
            line = np.concatenate([self.line, sent])
            self.line, sent = line[WORD:], line[:WORD]
        self.pending.append((sent, settings))

    def give(self):
        out = self.ready.pop(0) if self.ready else IDLE.copy()
        for parity, level in enumerate(self.stuck):
            if level is not None:
                out[parity::2] = level
        if self.flips:
            out = out ^ self.flips.pop(0)
        return out


# ---------------------------------------------------------------------------
# the byte
# ---------------------------------------------------------------------------
class Byte:
    """Eight lanes sharing one delay code, one vref code per slicer.

    A slot late in a word can decide a bit of the next word, so a word is
    decided once the word after it has been sent. Words are decided in
    batches of `batch`, which sets every lane's latency to that many words.
    Lanes with equal codes and offsets are decided in one model call, their
    streams placed end to end: each segment carries its own history, so the
    slots that are kept never see another lane's bits.
    """

    def __init__(self, model, seed, offsets=None, lanes=LANES, batch=1, skews=None):
        offsets = offsets if offsets is not None else [(0.0, 0.0)] * lanes
        skews = skews if skews is not None else [0] * lanes
        if len(offsets) != lanes or len(skews) != lanes:
            raise ValueError(f"{len(offsets)} offset pairs and {len(skews)} skews for {lanes} lanes")
        if batch < 1:
            raise ValueError(f"batch {batch} must be one word or more")
        self.model  = model
        self.batch  = batch
        self.lanes  = [Lane(model, np.random.default_rng([seed, lane]), *offsets[lane], skew=skews[lane])
                       for lane in range(lanes)]
        self.drift  = None
        self.calls  = 0
        self.record = None                 # (sent, received) words of each lane while set

    def exchange(self, tx_vector, vref_vector, delay):
        """Receive vector due now, for one word of every lane."""
        count = len(self.lanes)
        codes = vref_fields(vref_vector, 2 * count)
        sent = vector_bits(tx_vector, count)
        for lane, bits in enumerate(sent):
            self.lanes[lane].take(bits, (codes[2 * lane], codes[2 * lane + 1], int(delay), self.drift))
        if len(self.lanes[0].pending) > self.batch:
            self._decide()
        received = [lane.give() for lane in self.lanes]
        if self.record is not None:
            for lane in range(count):
                self.record[lane].append((sent[lane], received[lane]))
        return bits_vector(received)

    def _decide(self):
        """Decide each lane's first batch of words, the next word as lookahead."""
        batch = self.batch
        changes = [k for k in range(1, batch)
                   if any(lane.pending[k][1] != lane.pending[k - 1][1] for lane in self.lanes)]
        for first, end in zip([0] + changes, changes + [batch]):
            groups = {}
            for lane in self.lanes:
                vref_e, vref_o, delay, drift = lane.pending[first][1]
                shift = None if drift is None else (drift.time_ps, drift.level_mv)
                groups.setdefault((vref_e, vref_o, delay, shift, lane.offsets), []).append(lane)
            for (vref_e, vref_o, delay, _, (offset_e, offset_o)), members in groups.items():
                drift = members[0].pending[first][1][3]
                segments = [np.concatenate([lane.history] + [bits for bits, _ in lane.pending[first:end + 1]])
                            for lane in members]
                stream = np.concatenate(segments)
                decided = self.model.decisions(stream, vref_e, vref_o, delay, members[0].rng,
                                               offset_e=offset_e, offset_o=offset_o, drift=drift)
                self.calls += 1
                if len(decided) != len(stream):
                    raise RuntimeError(f"the model returned {len(decided)} decisions for {len(stream)} slots")
                decided = np.asarray(decided, dtype=np.uint8)
                start = 0
                for lane, segment in zip(members, segments):
                    kept = decided[start + lane.keep:start + lane.keep + WORD * (end - first)]
                    lane.ready += [kept[WORD * k:WORD * (k + 1)].copy() for k in range(end - first)]
                    lane.history = segment[:len(segment) - WORD][-lane.keep:]
                    start += len(segment)
        for lane in self.lanes:
            lane.pending = lane.pending[batch:]

    def start_record(self):
        self.record = [[] for _ in self.lanes]

    def stop_record(self):
        """Sent and received streams of each lane since start_record.

        The received stream lags the sent one by the lanes' latency.
        """
        record, self.record = self.record, None
        return [(np.concatenate([s for s, _ in words]), np.concatenate([d for _, d in words]))
                if words else (np.zeros(0, np.uint8), np.zeros(0, np.uint8))
                for words in record]
