# ---------------------------------------------------------------------------
# test_bathtub.py    Bathtub of the lane model and its opening at 1e-12
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aldep.lanemodel import UI, LaneModel, ModelError, synthetic
from aldep.stateye import bathtub, opening, statistical_eye


def tub(early_ui, late_ui, phases=64):
    """Ratio 1e-20 at the instant rising a decade every 0.025 UI toward
    each side, through 1e-12 at early_ui and late_ui."""
    offsets = np.arange(-phases, phases + 1) * UI / phases
    depth = np.where(offsets < 0, -offsets / -early_ui, offsets / late_ui) / UI
    return offsets, 10.0 ** (-20 + 8 * depth)


def test_opening_known_answer_in_both_orders():
    offsets, ratio = tub(-0.2, 0.1)
    early, late = opening(offsets, ratio)
    assert early == pytest.approx(-0.2 * UI, abs=1e-15)
    assert late == pytest.approx(0.1 * UI, abs=1e-15)
    early, late = opening(offsets, ratio[::-1])
    assert early == pytest.approx(-0.1 * UI, abs=1e-15)
    assert late == pytest.approx(0.2 * UI, abs=1e-15)


def test_opening_at_another_ratio():
    offsets, ratio = tub(-0.2, 0.2)
    early, late = opening(offsets, ratio, 1e-16)
    assert late - early == pytest.approx(0.2 * UI, abs=1e-15)


def test_closed_open_or_garbled_bathtub_fails():
    offsets, ratio = tub(-0.2, 0.1)
    with pytest.raises(ModelError):
        opening(offsets, ratio * 1e9)
    with pytest.raises(ModelError):
        opening(offsets, np.full(offsets.size, 1e-30))
    with pytest.raises(ModelError):
        opening(offsets[:-1], ratio)
    garbled = ratio.copy()
    garbled[3] = np.nan
    with pytest.raises(ModelError):
        opening(offsets, garbled)
    with pytest.raises(ModelError):
        opening(offsets[::-1], ratio)


def test_bathtub_width_is_the_statistical_eye_width():
    model = LaneModel(synthetic())
    instant = model.sampling_instant(40)
    threshold = model.vddq - model.swing / 2
    found = statistical_eye(model, instant, threshold)
    offsets, ratio = bathtub(model, instant, threshold)
    early, late = opening(offsets, ratio)
    assert (late - early) / UI == pytest.approx(found.width_ui, abs=2 / 64)
    assert found.width_ui > 0.2
    with pytest.raises(ModelError):
        bathtub(model, instant, 10.0)
