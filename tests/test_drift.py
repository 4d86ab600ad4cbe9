# -----------------------------------------------------------------------------
# test_drift.py       Drift case schedule, interpolation and figures
# -----------------------------------------------------------------------------
import copy
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from aldep import drift
from aldep.lanemodel import DELAY_CODES, LaneModel, ModelError, synthetic, write_parameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
spec = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12


def point(swing, start, t0, tdly_step, tap):
    """Synthetic parameters with a known swing, response start, strobe and taps."""
    parameters = synthetic(swing=swing)
    shift = start - parameters["data"]["start"]
    parameters["data"]["start"] = start
    parameters["strobe"]["t0"] = t0 + shift
    parameters["strobe"]["tdly"] = list(tdly_step * np.arange(DELAY_CODES))
    parameters["strobe"]["odd_skew"] = [0.0] * DELAY_CODES
    parameters["vref_taps"] = list(tap + 0.003 * np.arange(64))
    return parameters


COLD_POINT = point(0.20, 150 * PS, 300 * PS, 1.0 * PS, 0.40)
HOT_POINT  = point(0.30, 153 * PS, 310 * PS, 1.2 * PS, 0.44)
POINTS     = [(105.0, HOT_POINT), (-20.0, COLD_POINT)]


# -----------------------------------------------------------------------------
# schedule
# -----------------------------------------------------------------------------
def test_supply_steps_toward_the_centre():
    assert drift.stepped_supply(0.70) == pytest.approx(0.665)
    assert drift.stepped_supply(0.665) == pytest.approx(0.70)
    assert drift.stepped_supply(0.735) == pytest.approx(0.70)


def test_points_of_each_corner():
    assert drift.drift_points(0.70, 25.0) == [(0.70, 25.0), (0.665, 25.0), (0.665, -20.0), (0.665, 105.0)]
    assert drift.drift_points(0.665, 105.0) == [(0.665, 105.0), (0.70, 105.0), (0.70, -20.0)]
    assert drift.drift_points(0.735, -20.0) == [(0.735, -20.0), (0.70, -20.0), (0.70, 105.0)]


def test_ramp_goes_to_the_nearer_end_first():
    temps = drift.ramp(25.0, 10.0)
    assert temps.index(-20.0) < temps.index(105.0)
    assert temps[-1] == 105.0 and min(temps) == -20.0
    steps = np.abs(np.diff([25.0] + temps))
    assert steps.max() <= 10.0 + 1e-9 and len(temps) == 5 + 13
    assert drift.ramp(90.0, 10.0)[1] > 90.0                 # 105 is nearer than -20
    assert drift.ramp(105.0, 25.0) == [80.0, 55.0, 30.0, 5.0, -20.0]
    with pytest.raises(drift.DriftError):
        drift.ramp(25.0, 0.0)
    with pytest.raises(drift.DriftError):
        drift.ramp(130.0, 10.0)


# -----------------------------------------------------------------------------
# interpolation
# -----------------------------------------------------------------------------
def test_interpolation_known_answer():
    # 5 C is a fifth of the way from -20 to 105
    near_cold = drift.at_temperature(POINTS, 5.0)
    assert near_cold["data"]["swing"] == pytest.approx(0.22)
    assert near_cold["strobe"]["tdly"][100] == pytest.approx(104 * PS)
    assert near_cold["vref_taps"][0] == pytest.approx(0.408)
    assert near_cold["strobe"]["t0"] == pytest.approx(COLD_POINT["strobe"]["t0"] * 0.8
                                                      + HOT_POINT["strobe"]["t0"] * 0.2)
    assert drift.at_temperature(POINTS, 105.0)["data"]["swing"] == pytest.approx(0.30)
    assert drift.at_temperature(POINTS, -20.0)["data"]["swing"] == pytest.approx(0.20)


def test_interpolation_between_the_bracketing_points():
    middle = point(0.26, 151 * PS, 305 * PS, 1.1 * PS, 0.42)
    three = POINTS + [(25.0, middle)]
    assert drift.at_temperature(three, 65.0)["data"]["swing"] == pytest.approx(0.28)
    assert drift.at_temperature(three, 2.5)["data"]["swing"] == pytest.approx(0.23)


def test_responses_blend_as_the_model_reads_them():
    fraction = 0.3
    blended = LaneModel(drift.blend(COLD_POINT, HOT_POINT, fraction))
    cold, hot = LaneModel(COLD_POINT), LaneModel(HOT_POINT)
    t = np.arange(140, 700) * PS
    for row in (1, 4, 5, 8):
        rows = np.full(t.shape, row)
        expected = (1 - fraction) * cold.data.at(rows, t) + fraction * hot.data.at(rows, t)
        assert np.max(np.abs(blended.data.at(rows, t) - expected)) < 1e-9


def test_missing_or_garbled_parameters_fail(tmp_path):
    broken = copy.deepcopy(HOT_POINT)
    del broken["strobe"]["tdly"]
    with pytest.raises(drift.DriftError):
        drift.at_temperature([(-20.0, COLD_POINT), (105.0, broken)], 40.0)
    garbled = copy.deepcopy(HOT_POINT)
    garbled["vref_taps"][3] = "x"
    with pytest.raises(drift.DriftError):
        drift.blend(COLD_POINT, garbled, 0.5)
    with pytest.raises(drift.DriftError):
        drift.at_temperature(POINTS, 110.0)
    with pytest.raises(drift.DriftError):
        drift.at_temperature([], 25.0)
    path = tmp_path / "point.json"
    path.write_text('{"about": "cut short", "ui": 7.8e-11, "data": {')
    with pytest.raises(ModelError):
        LaneModel.load(path)


# -----------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------
def checkpoint(kind, time, widths, heights, temp=25.0):
    return {"kind": kind, "time": time, "temp": temp, "vdd": 0.665, "delay_code": 40, "vref_codes": [40, 41],
            "eyes": [{"width_ui": w, "height_mv": h} for w, h in zip(widths, heights)]}


def test_worst_eye_in_both_orders():
    a = checkpoint("retrack", 1.0, (0.50, 0.40), (60.0, 80.0))
    b = checkpoint("retrack", 2.0, (0.30, 0.60), (90.0, 40.0))
    skipped = checkpoint("step", 0.5, (0.05, 0.05), (5.0, 5.0))
    (width, at_width), (height, at_height) = drift.worst_eye([skipped, a, b])
    assert (width, height) == (0.30, 40.0) and at_width == at_height == 2
    (width, at_width), (height, at_height) = drift.worst_eye([b, a, skipped])
    assert (width, height) == (0.30, 40.0) and at_width == at_height == 0
    c = checkpoint("retrack", 3.0, (0.45, 0.35), (30.0, 70.0))
    (width, _), (height, at_height) = drift.worst_eye([c, a, b])
    assert (width, height, at_height) == (0.30, 30.0, 0)
    with pytest.raises(drift.DriftError):
        drift.worst_eye([skipped])
    with pytest.raises(drift.DriftError):
        drift.worst_eye([{"kind": "retrack", "time": 1.0, "eyes": []}])


def test_retrain_time_from_a_made_up_trace():
    points = [checkpoint("retrack", 16.5, (0.30, 0.31), (40.0, 30.0)),
              checkpoint("retrack", 8.0, (0.50, 0.50), (90.0, 90.0)),      # before the step
              checkpoint("step", 10.0, (0.10, 0.10), (10.0, 10.0)),
              checkpoint("retrack", 13.0, (0.10, 0.50), (90.0, 90.0)),     # width short on one slicer
              checkpoint("retrack", 14.5, (0.50, 0.50), (90.0, 24.0)),     # height short on the other
              checkpoint("retrack", 20.0, (0.50, 0.50), (90.0, 90.0))]
    assert drift.retrain_time(points, 10.0) == pytest.approx(6.5)
    assert drift.retrain_time(points, 10.0, height_min=20.0) == pytest.approx(4.5)
    assert drift.retrain_time(points[2:5], 10.0) is None


# -----------------------------------------------------------------------------
# trace file
# -----------------------------------------------------------------------------
def good_trace():
    return {"corner": "tt", "step_time": 10.0,
            "samples": [{"time": 0.1, "temp": 25.0, "vdd": 0.7, "delay_code": 0, "vref_codes": [46, 46]}],
            "checkpoints": [{"kind": "trained", "time": 9.0, "temp": 25.0, "vdd": 0.7, "delay_code": 35,
                             "vref_codes": [46, 46]},
                            checkpoint("retrack", 13.0, (0.5, 0.5), (90.0, 90.0))]}


def test_trace_reads_back(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps(good_trace()))
    assert drift.read_trace(path)["corner"] == "tt"


@pytest.mark.parametrize("spoil", ["missing file", "cut short", "no checkpoints", "nan height", "no eyes",
                                   "garbled code", "no step time"])
def test_missing_or_garbled_trace_fails(tmp_path, spoil):
    path = tmp_path / "trace.json"
    trace = good_trace()
    if spoil == "no checkpoints":
        trace["checkpoints"] = []
    elif spoil == "nan height":
        trace["checkpoints"][1]["eyes"][1]["height_mv"] = math.nan
    elif spoil == "no eyes":
        del trace["checkpoints"][1]["eyes"]
    elif spoil == "garbled code":
        trace["samples"][0]["vref_codes"] = [46, "x"]
    elif spoil == "no step time":
        del trace["step_time"]
    if spoil == "cut short":
        path.write_text(json.dumps(trace)[:50])
    elif spoil != "missing file":
        path.write_text(json.dumps(trace))
    with pytest.raises(drift.DriftError):
        drift.read_trace(path)


# -----------------------------------------------------------------------------
# the bench's own pieces
# -----------------------------------------------------------------------------
def test_strobe_table_scaled_by_the_measured_change():
    codes = np.arange(DELAY_CODES)
    corner = {"t0": 300 * PS, "tdly": list(codes * 0.6 * PS), "odd_skew": [0.5 * PS] * DELAY_CODES}
    measured = {"t0": 290 * PS, "tdly": list(codes * 0.6 * 1.1 * PS),
                "odd_skew": list((1.5 + 2.0 * codes / 127) * PS)}
    scaled = bench.scaled_strobe(corner, measured)
    assert scaled["t0"] == 290 * PS
    assert scaled["tdly"][64] == pytest.approx(64 * 0.66 * PS, rel=1e-9)
    assert scaled["odd_skew"][0] == pytest.approx(1.5 * PS)
    assert scaled["odd_skew"][127] == pytest.approx(3.5 * PS)
    assert scaled["odd_skew"][64] == pytest.approx((1.5 + 2.0 * 64 / 127) * PS)


def test_point_header_keeps_the_process(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* ss\n.include models_ss.pm\n.temp 105\n.param vdd=0.665\n.param vddq=0.665\n"
                      ".param rfac=1.15\n")
    corner = bench.spice.Corner("ss", header, tmp_path / "cells.spice", tmp_path, 0.665, 0.665, 105.0,
                                {"rfac": 1.15})
    made = bench.point_corner(corner, 0.70, -20.0, tmp_path / "point")
    lines = made.header.read_text().splitlines()
    assert ".temp -20" in lines and ".param vdd=0.7" in lines and ".param vddq=0.7" in lines
    assert ".include models_ss.pm" in lines and ".param rfac=1.15" in lines
    assert (made.vdd, made.vddq, made.temp) == (0.70, 0.70, -20.0)
    header.write_text("* ss\n.include models_ss.pm\n.param vdd=0.665\n.param vddq=0.665\n")
    with pytest.raises(bench.spice.BenchFailure):
        bench.point_corner(corner, 0.70, -20.0, tmp_path / "other")


def test_plan_without_a_key_fails(tmp_path):
    import drift_case
    path = tmp_path / "plan.json"
    path.write_text(json.dumps({"corner": "x.json"}))
    with pytest.raises(ValueError):
        drift_case.load_plan(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        drift_case.load_plan(path)


def test_parameters_written_for_a_point_read_back(tmp_path):
    path = write_parameters(drift.at_temperature(POINTS, 40.0), tmp_path / "at40.json")
    assert LaneModel.load(path).swing == pytest.approx(0.248)
