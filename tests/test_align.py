# ---------------------------------------------------------------------------
# test_align.py      Bit alignment and word ordering
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.align import Alignment, align_bits, words_to_serial
from aldep.prbs import prbs7

SENT = prbs7(300, seed=0x5A)


# slip search


def test_known_slip_is_found():
    assert align_bits(SENT, SENT[5:205], max_slip=16) == Alignment(slip=5, errors=0, checked=200)


@pytest.mark.parametrize("flips", [1, 7])
def test_flipped_bits_are_counted_exactly(flips):
    received = SENT[9:209].copy()
    received[np.arange(flips) * 23 + 4] ^= 1
    assert align_bits(SENT, received, max_slip=16) == Alignment(slip=9, errors=flips, checked=200)


@pytest.mark.parametrize("slip", [0, 12])
def test_best_slip_wins_in_both_orders(slip):
    received = SENT[slip : slip + 150].copy()
    received[[10, 70]] ^= 1
    result = align_bits(SENT, received, max_slip=12)
    assert (result.slip, result.errors) == (slip, 2)


def test_slip_beyond_search_shows_many_errors():
    result = align_bits(SENT, SENT[20:220], max_slip=12)
    assert result.errors > result.checked // 4


@pytest.mark.parametrize("start, slip", [(0, 0), (1, 1)])
def test_tie_goes_to_the_smaller_slip(start, slip):
    alternating = np.arange(100) % 2
    result = align_bits(alternating, alternating[start : start + 40], max_slip=3)
    assert (result.slip, result.errors) == (slip, 0)


def test_checked_counts_the_compared_bits():
    result = align_bits(SENT[:100], SENT[20:110], max_slip=20)
    assert result == Alignment(slip=20, errors=0, checked=80)


def test_too_few_compared_bits_raises():
    with pytest.raises(ValueError):
        align_bits(SENT[:40], SENT[:40], max_slip=25)


@pytest.mark.parametrize(
    "sent, received, max_slip",
    [
        (SENT, np.where(SENT[:50] == 1, 2, 0), 2),
        (SENT.astype(float) / 2, SENT[:50], 2),
        (SENT, SENT[:50], -1),
        (SENT, SENT[:50].reshape(5, 10), 2),
    ],
)
def test_garbled_input_raises(sent, received, max_slip):
    with pytest.raises(ValueError):
        align_bits(sent, received, max_slip)


# words to serial


def test_words_follow_the_order():
    words = np.array([[10, 11, 12, 13], [20, 21, 22, 23]])
    assert words_to_serial(words, [2, 0, 3, 1]).tolist() == [12, 10, 13, 11, 22, 20, 23, 21]


def test_words_round_trip_a_serial_stream():
    order = [7, 6, 5, 4, 3, 2, 1, 0]
    serial = SENT[:64]
    words = np.empty((8, 8), dtype=serial.dtype)
    words[:, order] = serial.reshape(8, 8)
    assert np.array_equal(words_to_serial(words, order), serial)


@pytest.mark.parametrize("order", [[0, 1, 2], [0, 1, 1, 2], [0, 1, 2, 4], [0, 1, 2, 3, 4], [0.0, 1, 2, 3]])
def test_bad_order_raises(order):
    with pytest.raises(ValueError):
        words_to_serial(np.zeros((3, 4)), order)


def test_flat_words_raise():
    with pytest.raises(ValueError):
        words_to_serial(np.zeros(8), range(8))


# received bits from before the first bit sent


def test_bits_before_the_first_sent_are_left_out():
    received = np.concatenate(([1, 1, 0, 1, 1], SENT[:150]))
    assert align_bits(SENT, received, max_slip=16, min_slip=-8) == Alignment(slip=-5, errors=0, checked=150)


def test_a_late_start_still_finds_a_positive_slip_with_negative_slips_allowed():
    assert align_bits(SENT, SENT[7:157], max_slip=16, min_slip=-8) == Alignment(slip=7, errors=0, checked=150)


def test_an_error_after_the_left_out_bits_is_counted():
    received = np.concatenate(([0, 0, 0], SENT[:150]))
    received[3] ^= 1
    assert align_bits(SENT, received, max_slip=16, min_slip=-8) == Alignment(slip=-3, errors=1, checked=150)


def test_min_slip_above_max_slip_raises():
    with pytest.raises(ValueError):
        align_bits(SENT, SENT[:150], max_slip=2, min_slip=3)
