# ---------------------------------------------------------------------------
# test_pattern.py    Device patterns and the checker's count rule
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep import pattern

# lane 0's first four words after a restart, read from prbs_gen in Icarus
# with the package's lane 0 seeds (bit 0 sent first)
LANE0_PRBS7  = [0xF2B9, 0x2385, 0xDAD9, 0x4B1B]
LANE0_PRBS15 = [0xBFE1, 0x7008, 0xA406, 0xFB02]


# device pattern


def test_lane0_words_match_the_generator():
    assert pattern.words(pattern.device_pattern(64, 0, False)) == LANE0_PRBS7
    assert pattern.words(pattern.device_pattern(64, 0, True)) == LANE0_PRBS15


def test_seeds_of_the_package():
    assert [pattern.seed7(lane) for lane in range(8)] == [0x45, 0x4C, 0x53, 0x5A, 0x41, 0x48, 0x4F, 0x56]
    assert [pattern.seed15(lane) for lane in range(8)] == [0x4155, 0x4426, 0x46F7, 0x49C8,
                                                           0x4C99, 0x4F6A, 0x523B, 0x550C]


def test_lane_outside_the_byte_fails():
    for lane in (-1, 8):
        with pytest.raises(pattern.PatternError):
            pattern.device_pattern(16, lane)


def test_words_need_whole_words():
    with pytest.raises(pattern.PatternError):
        pattern.words(np.ones(20, dtype=np.uint8))


# checker rule


@pytest.mark.parametrize("prbs15", [False, True])
def test_clean_pattern_counts_nothing(prbs15):
    bits = pattern.device_pattern(1024, 0, prbs15)
    assert pattern.slicer_counts(bits, prbs15, 4) == (0, 0, 496)


@pytest.mark.parametrize("prbs15", [False, True])
def test_one_wrong_bit_counts_three_on_its_own_slicer(prbs15):
    # the bit itself and the two later bits that it predicts
    bits = pattern.device_pattern(1024, 0, prbs15)
    even, odd = bits.copy(), bits.copy()
    even[400] ^= 1
    odd[401] ^= 1
    assert pattern.slicer_counts(even, prbs15, 4) == (3, 0, 496)
    assert pattern.slicer_counts(odd, prbs15, 4) == (0, 3, 496)


def test_errors_before_the_first_counted_byte_are_not_counted():
    bits = pattern.device_pattern(512, 0, False)
    bits[10] ^= 1
    assert pattern.slicer_counts(bits, False, 4) == (0, 0, 240)


@pytest.mark.parametrize("prbs15", [False, True])
def test_stuck_slicer_counts_every_bit_once(prbs15):
    # stuck at 0 the recurrence holds, so only the run rule catches it
    bits = pattern.device_pattern(512, 0, prbs15)
    for level in (0, 1):
        bits[1::2] = level
        assert pattern.slicer_counts(bits, prbs15, 4) == (0, 240, 240)


def test_garbled_or_short_input_fails():
    bits = pattern.device_pattern(256, 0, False)
    with pytest.raises(pattern.PatternError):
        pattern.slicer_counts(bits[:250], False, 4)
    with pytest.raises(pattern.PatternError):
        pattern.slicer_counts(bits, False, 3)
    with pytest.raises(pattern.PatternError):
        pattern.slicer_counts(bits, False, 32)
    with pytest.raises(ValueError):
        pattern.slicer_counts(np.full(256, 2), False, 4)
    with pytest.raises(pattern.PatternError):
        pattern.slicer_counts(np.zeros(0, dtype=np.uint8), False, 4)
