# ---------------------------------------------------------------------------
# pattern.py         Device PRBS patterns and the checker's count rule
# ---------------------------------------------------------------------------

import operator

import numpy as np

from .prbs import bit_array, prbs7, prbs15

LANES = 8

# lag pair of the decimated recurrence, and the run of a slicer's equal bits
# that counts as an error
RULES = {False: (12, 14, 8), True: (28, 30, 16)}
HISTORY = 30                    # serial bits the checker holds before a byte


class PatternError(ValueError):
    pass


# -----------------------------------------------------------------------------
# device pattern
# -----------------------------------------------------------------------------
def seed7(lane):
    lane = operator.index(lane)
    if not 0 <= lane < LANES:
        raise PatternError(f"lane {lane} outside 0..{LANES - 1}")
    return 0x40 | ((lane * 7 + 5) & 0x1F)


def seed15(lane):
    lane = operator.index(lane)
    if not 0 <= lane < LANES:
        raise PatternError(f"lane {lane} outside 0..{LANES - 1}")
    return 0x4000 | ((lane * 0x2D1 + 0x155) & 0x1FFF)


def device_pattern(n, lane=0, prbs15_mode=True):
    """The first n bits that lane's generator sends after a restart, in the order sent."""
    if prbs15_mode:
        return prbs15(n, seed15(lane))
    return prbs7(n, seed7(lane))


def words(bits, width=16):
    """Bits in words of width, the earliest bit in bit 0."""
    bits = bit_array(bits)
    if bits.size % width:
        raise PatternError(f"{bits.size} bits do not fill words of {width}")
    weights = 1 << np.arange(width, dtype=np.int64)
    return [int(value) for value in bits.reshape(-1, width).astype(np.int64) @ weights]


# -----------------------------------------------------------------------------
# checker rule
# -----------------------------------------------------------------------------
def error_flags(serial, prbs15_mode, first_byte):
    """Per-bit errors of the controller's checker on a received serial stream
    (q0 of the first byte first), for every byte from first_byte on: the bit
    against the decimated recurrence, or the end of a run of equal bits of
    its own slicer as long as the rule's run. Returns the flags of the bytes
    counted."""
    serial = bit_array(serial, "received bits")
    first_byte = operator.index(first_byte)
    if serial.size % 8:
        raise PatternError(f"{serial.size} received bits are not whole bytes")
    if first_byte * 8 < HISTORY:
        raise PatternError(f"byte {first_byte} has fewer than {HISTORY} bits before it")
    if first_byte >= serial.size // 8:
        raise PatternError(f"no byte to count from byte {first_byte} of {serial.size // 8}")
    near, far, run = RULES[bool(prbs15_mode)]
    n = np.arange(first_byte * 8, serial.size)
    stream = serial.astype(np.int8)
    flags = stream[n] != (stream[n - near] ^ stream[n - far])
    same = np.ones(n.size, dtype=bool)
    for back in range(2, 2 * run, 2):
        same &= stream[n - back] == stream[n]
    return flags | same


def slicer_counts(serial, prbs15_mode, first_byte):
    """Error counts (even, odd) and bits counted per slicer, as the checker counts them."""
    flags = error_flags(serial, prbs15_mode, first_byte)
    return int(flags[0::2].sum()), int(flags[1::2].sum()), flags.size // 2
