# ---------------------------------------------------------------------------
# test_agreement.py  Sampling offsets and eye agreement of the lane bench
# ---------------------------------------------------------------------------
import copy
import importlib
import sys
from pathlib import Path

import pytest

from aldep.lanemodel import UI, LaneModel, synthetic
from aldep.prbs import prbs7

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
bench = importlib.import_module("model")
PS = 1e-12


def test_offsets_fold_into_one_ui_with_their_sign():
    assert bench.wrapped(10 * PS) == pytest.approx(10 * PS)
    assert bench.wrapped(-10 * PS) == pytest.approx(-10 * PS)
    assert bench.wrapped(UI - 5 * PS) == pytest.approx(-5 * PS)
    assert bench.wrapped(-2 * UI + 3 * PS) == pytest.approx(3 * PS)


def test_eye_height_error_is_signed_against_the_lane():
    assert bench.eye_height_error(0.120, 0.100) == pytest.approx(20.0)
    assert bench.eye_height_error(0.080, 0.100) == pytest.approx(-20.0)
    assert bench.eye_height_error(0.100, 0.200) == pytest.approx(-50.0)


@pytest.mark.parametrize("model_height, lane_height", [(0.1, 0.0), (0.1, -0.01), (float("nan"), 0.1),
                                                       (0.1, float("inf"))])
def test_no_eye_to_compare_fails(model_height, lane_height):
    with pytest.raises(Exception):
        bench.eye_height_error(model_height, lane_height)


def shifted(parameters, t0_shift=0.0, odd_skew=0.0):
    moved = copy.deepcopy(parameters)
    moved["strobe"]["t0"] += t0_shift
    moved["strobe"]["odd_skew"] = [odd_skew] * 128
    return LaneModel(moved)


def test_predicted_offset_follows_the_strobe_and_the_odd_skew():
    parameters = synthetic()
    bits = prbs7(120)
    _, middle, (even, odd) = bench.model_eye_at(shifted(parameters), bits, 40)
    assert even == pytest.approx(odd)

    # a strobe 5 ps later samples 5 ps later; the eye itself does not move
    _, later_middle, (later, _) = bench.model_eye_at(shifted(parameters, 5 * PS), bits, 40)
    assert later_middle == pytest.approx(middle)
    assert later - even == pytest.approx(5 * PS, abs=0.05 * PS)

    # the odd slicer alone moves with its skew
    _, _, (same, skewed) = bench.model_eye_at(shifted(parameters, 0.0, -3 * PS), bits, 40)
    assert same == pytest.approx(even)
    assert skewed - even == pytest.approx(-3 * PS, abs=0.05 * PS)


def test_a_later_delay_code_samples_later():
    model = shifted(synthetic())
    bits = prbs7(120)
    _, _, (early, _) = bench.model_eye_at(model, bits, 20)
    _, _, (late, _) = bench.model_eye_at(model, bits, 40)
    step = model.tdly_of(40) - model.tdly_of(20)
    assert 0 < step < UI / 2
    assert bench.wrapped(late - early) == pytest.approx(step, abs=0.05 * PS)


def test_the_span_limits_the_bits_measured():
    model = shifted(synthetic())
    bits = prbs7(120)
    whole, _, _ = bench.model_eye_at(model, bits, 40)
    part, _, _ = bench.model_eye_at(model, bits, 40, t_end=60 * UI)
    assert part.n_bits < whole.n_bits
    with pytest.raises(Exception):
        bench.model_eye_at(model, bits, 40, t_end=10 * UI)
