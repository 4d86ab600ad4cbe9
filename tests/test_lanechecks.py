# ---------------------------------------------------------------------------
# test_lanechecks.py  Counts and scan points of the transistor lane checks
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lanechecks  # noqa: E402
from aldep import lanemodel, pattern  # noqa: E402


def received_stream(sent, early):
    """Received bits: early bits from before bit 0, then the bits sent."""
    return np.concatenate([np.ones(early, dtype=np.uint8), sent])


def test_counts_known_answer_in_both_orders(tmp_path):
    sent = pattern.device_pattern(400, 0, True)
    serial = received_stream(sent, 13)
    found = lanechecks.counts(serial, sent, 3, 7, 256, True, tmp_path)
    assert (found["even"], found["odd"], found["bits"], found["compare_errors"]) == (0, 0, 128, 0)
    for wrong, expected in ((100, (3, 0)), (101, (0, 3))):
        bad = serial.copy()
        bad[wrong] ^= 1
        found = lanechecks.counts(bad, sent, 3, 7, 256, True, tmp_path)
        assert (found["even"], found["odd"]) == expected
        assert found["compare_errors"] == 1 and found["slip"] == -13 - 3


def test_counts_of_a_short_run_fail(tmp_path):
    sent = pattern.device_pattern(200, 0, False)
    with pytest.raises(lanechecks.CheckFailure):
        lanechecks.counts(sent, sent, 0, 7, 256, False, tmp_path)


def test_bit_counts_from_the_environment(monkeypatch):
    monkeypatch.setenv("SCAN_BITS", "256")
    assert lanechecks.environment_count("SCAN_BITS", 512, 254) == 256
    for text in ("250", "248", "many"):
        monkeypatch.setenv("SCAN_BITS", text)
        with pytest.raises(lanechecks.CheckFailure):
            lanechecks.environment_count("SCAN_BITS", 512, 254)


def test_scan_points_sit_just_outside_the_model_edges():
    parameters = json.loads((ROOT / "tests" / "cases" / "lane_model_tt.json").read_text())
    model = lanemodel.LaneModel(parameters)
    offsets = tuple(parameters["slicer"]["offsets"])
    trained = (36, 63, 29)
    points = lanechecks.scan_points(model, offsets, trained)
    assert points["trained"] == trained
    assert max(lanechecks.model_ratio(model, offsets, trained)) == 0

    delay, edge_e, edge_o = points["vref_edge"]
    assert delay == 36 and edge_e < 63 and edge_o < 29
    assert lanechecks.model_ratio(model, offsets, (36, edge_e, 29))[0] >= lanechecks.EDGE_RATIO
    assert lanechecks.model_ratio(model, offsets, (36, edge_e + 1, 29))[0] < lanechecks.EDGE_RATIO
    assert lanechecks.model_ratio(model, offsets, (36, 63, edge_o))[1] >= lanechecks.EDGE_RATIO
    assert lanechecks.model_ratio(model, offsets, (36, 63, edge_o + 1))[1] < lanechecks.EDGE_RATIO

    edge = points["delay_edge"][0]
    inside = edge + (1 if edge < 36 else -1)
    assert max(lanechecks.model_ratio(model, offsets, (edge, 63, 29))) >= lanechecks.EDGE_RATIO
    assert max(lanechecks.model_ratio(model, offsets, (inside, 63, 29))) < lanechecks.EDGE_RATIO

    far = points["far"][0]
    assert abs(model.tdly_of(far) - model.tdly_of(36)) == pytest.approx(lanemodel.UI / 2, abs=1e-12)


def test_model_counts_with_and_without_noise():
    parameters = json.loads((ROOT / "tests" / "cases" / "lane_model_tt.json").read_text())
    model = lanemodel.LaneModel(parameters)
    quiet = lanechecks.quiet_model(parameters)
    assert quiet.noise == 0 and quiet.jitter == 0 and model.noise > 0
    offsets = tuple(parameters["slicer"]["offsets"])
    trained = lanechecks.model_counts(model, quiet, offsets, False, (36, 63, 29), 128, 8, 3)
    assert (trained["even"], trained["odd"], trained["quiet_even"], trained["quiet_odd"]) == (0, 0, 0, 0)
    assert trained["bits"] == 64 and trained["ratio_bits"] == 32752
    far = lanechecks.model_counts(model, quiet, offsets, False, (75, 63, 29), 128, 8, 3)
    assert min(far["quiet_even"], far["quiet_odd"], far["even"], far["odd"]) > 10
    assert 0.2 < far["ratio_even"] < 0.6 and 0.2 < far["ratio_odd"] < 0.6
