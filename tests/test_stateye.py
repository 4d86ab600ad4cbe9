# ---------------------------------------------------------------------------
# test_stateye.py    Statistical and same-bits eyes of the lane model
# ---------------------------------------------------------------------------
import itertools

import numpy as np
import pytest
from scipy.stats import norm

from aldep.lanemodel import UI, LaneModel, ModelError, synthetic
from aldep.prbs import prbs7
from aldep.stateye import (BIN, _bounds, _window_levels, cursor_lag, same_bits_eye,
                           statistical_eye)

STEP = 1e-12
ARRIVE = 100e-12
RAMP = 20e-12


def ramp_model(levels=(1.0, 1.0, 1.0, 1.0), settle=2 * UI):
    """Linear 20 ps edges from ARRIVE; a rising edge after a run of r zeros
    holds levels[r-1] of the swing until settle after ARRIVE."""
    t = np.arange(int((ARRIVE + settle) / STEP) + 40) * STEP
    ramp = np.clip((t - ARRIVE) / RAMP, 0, 1)
    parameters = synthetic()
    swing = parameters["data"]["swing"]
    parameters["data"] = {"start": 0.0, "step": STEP, "swing": swing, "rise": {}, "fall": {}}
    for run in range(1, 5):
        early = np.where(t < ARRIVE + settle, levels[run - 1], 1.0)
        parameters["data"]["rise"][str(run)] = list(swing * ramp * early)
        parameters["data"]["fall"][str(run)] = list(-swing * ramp)
    parameters["crosstalk"] = {"start": 0.0, "step": STEP, "shifts": [], "rise": []}
    parameters["strobe"]["t0"] = ARRIVE + RAMP + 0.5 * UI - 2 * UI
    parameters["strobe"]["jitter_sigma"] = 0.0
    parameters["slicer"]["noise_sigma"] = 0.0
    return LaneModel(parameters)


def middle(model):
    return model.vddq - model.swing / 2


# known answers


def test_clean_edges_give_the_noise_limited_height_and_width():
    model = ramp_model()
    instant = model.sampling_instant(0)
    eye = statistical_eye(model, instant, middle(model), noise_mv=3.0, jitter_ps=0.0, phases=64)
    margin = norm.isf(2e-12) * 3e-3
    assert eye.height == pytest.approx(model.swing - 2 * margin, abs=2 * BIN)
    # a ramp of 250 mV in 20 ps stays inside the margin for 2 * margin / 12.5 mV/ps
    closed = 2 * margin / (model.swing / RAMP)
    assert eye.width_ui == pytest.approx(1 - closed / UI, abs=1.5 / 64)
    assert eye.noise_mv == 3.0 and eye.jitter_ps == 0.0


def test_noise_and_jitter_close_the_eye_in_their_own_direction():
    model = ramp_model()
    instant = model.sampling_instant(0)
    quiet = statistical_eye(model, instant, middle(model), noise_mv=3.0, jitter_ps=0.0, phases=64)
    noisy = statistical_eye(model, instant, middle(model), noise_mv=6.0, jitter_ps=0.0, phases=64)
    jittery = statistical_eye(model, instant, middle(model), noise_mv=3.0, jitter_ps=2.0, phases=64)
    assert noisy.height == pytest.approx(quiet.height - 2 * norm.isf(2e-12) * 3e-3, abs=2 * BIN)
    assert jittery.height == pytest.approx(quiet.height, abs=2 * BIN)
    # an edge in half the bits, so each side closes where that edge's time
    # spread, noise through the ramp's slope included, crosses 4e-12
    slope = model.swing / RAMP
    spread = np.hypot(2e-12, 3e-3 / slope) - 3e-3 / slope
    assert quiet.width_ui - jittery.width_ui == pytest.approx(2 * norm.isf(4e-12) * spread / UI, abs=2 / 64)


def test_a_threshold_outside_the_eye_reads_closed():
    model = ramp_model()
    instant = model.sampling_instant(0)
    for threshold in (model.vddq + 0.01, model.vddq - model.swing - 0.01):
        eye = statistical_eye(model, instant, threshold, phases=32)
        assert eye.height == 0 and eye.width_ui == 0


def test_the_trellis_finds_the_worst_pattern():
    # a rising edge after a single zero reaches only 60% of the swing for 2 UI
    model = ramp_model(levels=(0.6, 0.8, 0.9, 1.0), settle=1.2 * UI)
    instant = model.sampling_instant(0)
    lag = cursor_lag(model, instant)
    age = instant + lag * UI
    before, after = model._reach(age, age)
    window = np.arange(-before, after + 1)
    levels, _ = _window_levels(model, age - window * UI)
    low, high, lowest, highest = _bounds(model, levels, int(np.flatnonzero(window == 0)[0]))

    # every pattern of the window and four bits ahead of it, through the model itself
    count = window.size + 4
    cursor = 4 + before
    ones, zeros = [], []
    for pattern in itertools.product((0, 1), repeat=count):
        bits = np.array(pattern)
        v = model.pad_voltage(bits, age)[cursor]
        (ones if bits[cursor] else zeros).append(v)
    assert low == pytest.approx(min(ones), abs=1e-9)
    assert high == pytest.approx(max(zeros), abs=1e-9)
    assert lowest == pytest.approx(min(ones + zeros), abs=1e-9)
    assert low < model.vddq - 0.3 * model.swing
    eye = statistical_eye(model, instant, (low + high) / 2, noise_mv=0.0, jitter_ps=0.0, phases=32)
    assert eye.height == pytest.approx(low - high, abs=3 * BIN)


def test_same_bits_eye_of_clean_edges():
    model = ramp_model()
    bits = prbs7(160)
    eye = same_bits_eye(model, bits)
    assert eye.height == pytest.approx(model.swing, abs=1e-6)
    assert eye.centre == pytest.approx(middle(model), abs=1e-6)
    # clean ramps cross at the centre level exactly one UI apart
    assert eye.width_ui == pytest.approx(1.0, abs=2 / 64)
    opening = (eye.latency_ui * UI + eye.phase - ARRIVE) % UI
    assert RAMP - 1e-12 <= opening <= UI


def test_synthetic_eye_is_open_at_its_best_delay():
    model = LaneModel(synthetic())
    instant = model.sampling_instant(0)
    eye = statistical_eye(model, instant, model.vref(46), phases=32)
    assert 0.05 < eye.height < model.swing and 0.3 < eye.width_ui < 1.0


# inputs


def test_bad_settings_fail():
    model = ramp_model()
    instant = model.sampling_instant(0)
    for settings in ({"noise_mv": -1.0}, {"jitter_ps": -0.1}, {"ber": 0.0}, {"ber": 0.6}, {"phases": 4}):
        with pytest.raises(ModelError):
            statistical_eye(model, instant, middle(model), **settings)
    with pytest.raises(ModelError):
        same_bits_eye(model, [0, 1, 2])
