# -----------------------------------------------------------------------------
# test_train_timing.py  Step lengths read from a training timeline
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from train import step_lengths  # noqa: E402

# [word, step, active] at each change
TIMELINE = [
    [0, 0, 0],
    [10, 1, 1],
    [30, 2, 1],
    [130, 3, 1],
    [170, 4, 1],
    [200, 5, 1],
    [220, 6, 1],
    [480, 6, 0],
    [900, 6, 1],
    [960, 6, 0],
]


def test_known_lengths():
    lengths = dict(step_lengths(TIMELINE))
    assert lengths == {"step1": 20, "step2": 100, "step3": 40, "step4": 30, "step5": 280,
                       "training": 470, "burst": 60}


def test_second_burst_is_not_the_first():
    lengths = dict(step_lengths(TIMELINE + [[2000, 6, 1], [2500, 6, 0]]))
    assert lengths["burst"] == 60


def test_missing_step_fails():
    with pytest.raises(ValueError, match="no step"):
        step_lengths([row for row in TIMELINE if row[1] != 3])


def test_no_burst_fails():
    with pytest.raises(ValueError, match="no retrack burst"):
        step_lengths(TIMELINE[:8])


def test_unended_burst_fails():
    with pytest.raises(ValueError, match="did not end"):
        step_lengths(TIMELINE[:9])


def test_garbled_rows_fail():
    with pytest.raises(ValueError):
        step_lengths([[0, 1]] + TIMELINE)
    with pytest.raises(ValueError):
        step_lengths([])
    with pytest.raises(ValueError, match="backwards"):
        step_lengths([TIMELINE[2], TIMELINE[1]] + TIMELINE[3:])
