# ---------------------------------------------------------------------------
# prbs.py            PRBS7 and PRBS15 Fibonacci generators
# ---------------------------------------------------------------------------

import operator

import numpy as np


def bit_array(values, name="bits"):
    """Return values as a 1-D uint8 array of 0 and 1, or raise ValueError."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numbers 0 and 1, got dtype {array.dtype}")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _lfsr(n, seed, order, tap):
    """n bits of b[k] = b[k-tap] xor b[k-order].

    The seed holds the order bits before the first output, the oldest
    (b[-order]) in its top bit and b[-1] in bit 0.
    """
    n = operator.index(n)
    seed = operator.index(seed)
    if n < 0:
        raise ValueError(f"bit count must not be negative, got {n}")
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed must be a non-zero {order}-bit value, got {seed:#x}")

    bits = [(seed >> (order - 1 - k)) & 1 for k in range(order)] + [0] * n
    for k in range(order, order + n):
        bits[k] = bits[k - tap] ^ bits[k - order]
    return np.array(bits[order:], dtype=np.uint8)


def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1, so b[k] = b[k-6] xor b[k-7]."""
    return _lfsr(n, seed, 7, 6)


def prbs15(n, seed=0x7FFF):
    """n bits of PRBS15, x^15 + x^14 + 1, so b[k] = b[k-14] xor b[k-15]."""
    return _lfsr(n, seed, 15, 14)
