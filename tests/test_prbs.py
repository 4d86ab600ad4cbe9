# ---------------------------------------------------------------------------
# test_prbs.py       PRBS7 and PRBS15 known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.prbs import bit_array, prbs7, prbs15


def pack(bits):
    return int("".join(str(int(b)) for b in bits), 2)


def period(bits, longest):
    for candidate in range(1, longest + 1):
        if np.array_equal(bits[candidate:], bits[:-candidate]):
            return candidate
    return None


# PRBS7


def test_prbs7_period_and_weight():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert period(bits, 127) == 127
    assert int(bits[:127].sum()) == 64


def test_prbs7_every_nonzero_window_once():
    bits = prbs7(127 + 6)
    windows = [pack(bits[k : k + 7]) for k in range(127)]
    assert sorted(windows) == list(range(1, 128))


def test_prbs7_recurrence():
    # x^7 + x^6 + 1 gives b[n] = b[n-6] xor b[n-7]
    bits = prbs7(400, seed=0x35).astype(int)
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_prbs7_first_bits_from_default_seed():
    assert prbs7(16).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize(
    "seed, first",
    [(0x40, [1, 0, 0, 0, 0, 0, 1, 1]), (0x01, [0, 0, 0, 0, 0, 1, 1, 0])],
)
def test_prbs7_seed_bit_6_is_the_oldest(seed, first):
    assert prbs7(8, seed=seed).tolist() == first


def test_prbs7_seed_is_history_oldest_first():
    bits = prbs7(60, seed=0x4B)
    assert np.array_equal(prbs7(40, seed=pack(bits[13:20])), bits[20:])


def test_prbs7_seeds_give_shifts_of_one_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    shifts = [s for s in range(127) if np.array_equal(reference[s : s + 127], other)]
    assert len(shifts) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_prbs_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)


# PRBS15


def test_prbs15_period_weight_and_recurrence():
    bits = prbs15(2 * 32767).astype(int)
    assert np.array_equal(bits[32767:], bits[:32767])
    assert int(bits[:32767].sum()) == 16384
    n = np.arange(15, 2000)
    assert np.array_equal(bits[n], bits[n - 14] ^ bits[n - 15])
    assert not np.array_equal(bits[127 : 127 + 500], bits[:500])


@pytest.mark.parametrize("seed", [0, 0x8000])
def test_prbs15_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs15(10, seed=seed)


# bit arrays


@pytest.mark.parametrize("values", [[0, 1, 2], [0.5, 1], [[0, 1], [1, 0]], ["0", "1"]])
def test_bit_array_rejects_garbage(values):
    with pytest.raises(ValueError):
        bit_array(values)
