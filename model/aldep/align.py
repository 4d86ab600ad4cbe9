# ---------------------------------------------------------------------------
# align.py           Bit alignment and word-to-serial ordering
# ---------------------------------------------------------------------------

import operator
from dataclasses import dataclass

import numpy as np

from .prbs import bit_array

MIN_CHECKED = 16


@dataclass(frozen=True)
class Alignment:
    """Slip of the received bits against those sent, and its error count."""

    slip: int
    errors: int
    checked: int


def align_bits(sent, received, max_slip, min_slip=0):
    """Compare received[k] with sent[k + slip] for slip min_slip..max_slip and
    return the slip with the fewest errors, ties going to the smaller slip.

    A negative slip leaves out the first -slip received bits, which came
    before the first bit sent.
    """
    sent = bit_array(sent, "sent")
    received = bit_array(received, "received")
    max_slip = operator.index(max_slip)
    min_slip = operator.index(min_slip)
    if min_slip > max_slip:
        raise ValueError(f"min_slip {min_slip} is above max_slip {max_slip}")

    candidates = []
    for slip in range(min_slip, max_slip + 1):
        first_received, first_sent = max(0, -slip), max(0, slip)
        checked = min(received.size - first_received, sent.size - first_sent)
        if checked < MIN_CHECKED:
            raise ValueError(f"slip {slip} leaves {max(checked, 0)} bits, fewer than {MIN_CHECKED}")
        errors = int(np.count_nonzero(received[first_received : first_received + checked]
                                      != sent[first_sent : first_sent + checked]))
        candidates.append(Alignment(slip, errors, checked))
    return min(candidates, key=lambda candidate: candidate.errors)


def words_to_serial(words, order):
    """Serial stream of parallel words, where column order[j] of a word
    carries its serial position j."""
    words = np.asarray(words)
    if words.ndim != 2:
        raise ValueError(f"words must be a two-dimensional array, got shape {words.shape}")
    try:
        order = [operator.index(column) for column in order]
    except TypeError as error:
        raise ValueError(f"order must hold column numbers ({error})") from error
    if sorted(order) != list(range(words.shape[1])):
        raise ValueError(f"order {order} is not a permutation of the {words.shape[1]} columns")
    return words[:, order].reshape(-1)
