# ---------------------------------------------------------------------------
# test_lanemodel.py  Lane model decisions, pad voltage and calibration
# ---------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from aldep.lanemodel import (UI, Drift, LaneModel, ModelError, edge_classes, synthetic,
                             write_parameters)
from aldep.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-12
ARRIVE = 100e-12


def ramp_model(levels=None, t0=ARRIVE + 40e-12, noise=0.0, jitter=0.0):
    """Edges that ramp linearly over 20 ps from ARRIVE after launch; the
    rising response after a run of r zeros reaches levels[r-1] of the swing."""
    levels = levels or [1.0, 1.0, 1.0, 1.0]
    t = np.arange(400) * STEP
    ramp = np.clip((t - ARRIVE) / 20e-12, 0, 1)
    parameters = synthetic()
    swing = parameters["data"]["swing"]
    parameters["data"] = {"start": 0.0, "step": STEP, "swing": swing, "rise": {}, "fall": {}}
    for run in range(1, 5):
        # the first 2 UI hold levels[run-1], then the step settles to the swing
        early = np.where(t < ARRIVE + 2 * UI, levels[run - 1], 1.0)
        parameters["data"]["rise"][str(run)] = list(swing * ramp * early)
        parameters["data"]["fall"][str(run)] = list(-swing * ramp)
    parameters["crosstalk"] = {"start": 0.0, "step": STEP, "shifts": [], "rise": []}
    parameters["strobe"]["t0"] = t0
    parameters["strobe"]["jitter_sigma"] = jitter
    parameters["slicer"]["noise_sigma"] = noise
    return parameters


def middle_code(model):
    return int(np.argmin(np.abs(np.asarray(model.taps) - (model.vddq - model.swing / 2))))


# known answers


def test_edge_classes_pick_the_run_before_each_edge():
    bits = [0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0]
    assert list(edge_classes(bits)) == [0, 0, 0, 0, 0, 4, 5, 1, 0, 6, 0, 0, 3, 0, 0, 0, 0, 8]


def test_levels_of_long_runs_are_the_rails():
    model = LaneModel(ramp_model())
    offsets = model.sampling_instant(0)
    assert np.allclose(model.pad_voltage(np.ones(40, int), offsets), model.vddq)
    assert np.allclose(model.pad_voltage(np.zeros(40, int), offsets), model.vddq - model.swing)


def test_rising_response_is_picked_by_its_run():
    # a rising edge after one zero reaches 60% of the swing early, after four 100%
    model = LaneModel(ramp_model(levels=[0.6, 0.7, 0.8, 1.0]))
    age = ARRIVE + 40e-12
    bits = np.array([1] * 12 + [0] + [1] * 12 + [0] * 6 + [1] * 12)
    v = model.pad_voltage(bits, age)
    low = model.vddq - model.swing
    assert v[13] == pytest.approx(low + 0.6 * model.swing, abs=1e-6)
    assert v[31] == pytest.approx(low + 1.0 * model.swing, abs=1e-6)


def test_decisions_follow_the_bits_with_a_whole_bit_latency():
    model = LaneModel(ramp_model())
    bits = prbs7(200)
    code = middle_code(model)
    rng = np.random.default_rng(3)
    found = {}
    for delay in (0, 60, 127):
        decided = model.decisions(bits, code, code, delay, rng)
        lags = [lag for lag in range(0, 6) if np.array_equal(decided[20:], bits[20 - lag:200 - lag])]
        assert len(lags) == 1, delay
        found[delay] = lags[0]
    # slot k samples before bit k + 1 arrives, and a later delay never decides a later bit
    assert found[0] >= found[60] >= found[127] >= 0
    assert found[0] > found[127]


def test_fast_decisions_match_the_pad_voltage():
    model = LaneModel(synthetic() | {"slicer": {"noise_sigma": 0.0, "worst_offset": 0.0},
                                     "crosstalk": {"start": 0.0, "step": STEP, "shifts": [], "rise": []}})
    model.jitter = 0.0
    bits = prbs7(300)
    rng = np.random.default_rng(1)
    for delay in (0, 50, 127):
        v = model.pad_voltage(bits, model.sampling_instant(delay))
        for code in range(0, 64, 7):
            assert np.array_equal(model.decisions(bits, code, code, delay, rng), v > model.vref(code))


def test_even_and_odd_slicers_take_their_own_thresholds():
    # zeros sit at 0.45 V, between the bottom tap and the top one
    model = LaneModel(ramp_model())
    bits = np.zeros(100, int)
    rng = np.random.default_rng(0)
    decided = model.decisions(bits, 63, 0, 0, rng)
    assert decided[0::2].sum() == 0 and decided[1::2].all()
    decided = model.decisions(bits, 0, 63, 0, rng)
    assert decided[0::2].all() and decided[1::2].sum() == 0


def test_offsets_raise_each_threshold():
    model = LaneModel(ramp_model())
    bits = np.ones(60, int)
    rng = np.random.default_rng(0)
    code = middle_code(model)
    decided = model.decisions(bits, code, code, 0, rng, offset_e=0.5, offset_o=0.0)
    assert decided[0::2].sum() == 0 and decided[1::2].all()
    decided = model.decisions(bits, code, code, 0, rng, offset_e=0.0, offset_o=0.5)
    assert decided[0::2].all() and decided[1::2].sum() == 0


def test_drift_moves_level_and_time():
    model = LaneModel(ramp_model())
    rng = np.random.default_rng(0)
    code = middle_code(model)
    ones = np.ones(60, int)
    assert model.decisions(ones, code, code, 0, rng, drift=Drift(level_mv=-200)).sum() == 0
    assert model.decisions(ones, code, code, 0, rng, drift=Drift(level_mv=+10)).all()
    bits = prbs7(200)
    base = model.decisions(bits, code, code, 0, rng)
    later = model.decisions(bits, code, code, 0, rng, drift=Drift(time_ps=UI * 1e12))
    assert np.array_equal(later[20:-1], base[21:])


def test_noise_and_jitter_are_seeded_and_sized():
    model = LaneModel(ramp_model(noise=2e-3))
    bits = np.ones(4000, int)
    first = model.decisions(bits, 0, 0, 0, np.random.default_rng(5))
    assert np.array_equal(first, model.decisions(bits, 0, 0, 0, np.random.default_rng(5)))
    # a threshold one sigma under the level passes about 84% of the time
    level = model.vddq - 2e-3
    model.taps = np.asarray(model.taps).copy()
    model.taps[0] = level
    share = model.decisions(bits, 0, 0, 0, np.random.default_rng(6)).mean()
    assert 0.81 < share < 0.87


def test_memory_covers_the_responses():
    model = LaneModel(ramp_model())
    bits = prbs7(200)
    rng = np.random.default_rng(0)
    code = middle_code(model)
    whole = model.decisions(bits, code, code, 40, rng)
    part = model.decisions(bits[150 - model.memory:], code, code, 40, rng)
    assert np.array_equal(part[model.memory:], whole[150:])


def test_calibration_comparator_and_its_swap():
    model = LaneModel(synthetic())
    q = [model.cal_q(code, 0) for code in range(256)]
    crossing = q.index(0)
    assert all(q[:crossing]) and not any(q[crossing:])
    assert model.zq[crossing - 1] > model.cal_tap > model.zq[crossing]
    assert [model.cal_q(code, 1) for code in range(256)] == [1 - value for value in q]
    # a positive offset moves the zq crossing to a lower code
    assert [model.cal_q(code, 0, offset=0.01) for code in range(256)].index(0) < crossing
    assert [model.cal_q(code, 1, offset=0.01) for code in range(256)].index(1) > crossing
    assert all(model.cal_q(code, 0, rcal_scale=0.2) for code in range(256))
    assert not any(model.cal_q(code, 0, rcal_scale=5.0) for code in range(256))


def test_decisions_are_fast():
    import time
    model = LaneModel.load(CASES / "lane_model_synthetic.json")
    bits = prbs7(16 + model.memory)
    rng = np.random.default_rng(0)
    model.decisions(bits, 46, 46, 64, rng)
    start = time.process_time()
    for _ in range(500):
        model.decisions(bits, 46, 46, 64, rng)
    assert (time.process_time() - start) / 500 < 1e-3


# files and inputs


def test_synthetic_file_says_how_it_was_made(tmp_path):
    path = CASES / "lane_model_synthetic.json"
    assert "synthetic" in path.read_text().splitlines()[0]
    model = LaneModel.load(path)
    assert model.ui == UI and model.memory >= 8
    again = write_parameters(synthetic(), tmp_path / "again.json")
    assert LaneModel.load(again).memory == LaneModel(synthetic()).memory


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(ModelError):
        LaneModel.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"about": "x",\n "ui": ')
    with pytest.raises(ModelError):
        LaneModel.load(tmp_path / "bad.json")
    for broken in ({"vref_taps": [0.5] * 63}, {"data": None}, {"ui": "fast"},
                   {"strobe": {"t0": 1e-10, "tdly": [0.0] * 128}}):
        parameters = copy.deepcopy(synthetic()) | broken
        with pytest.raises(ModelError):
            LaneModel(parameters)
    parameters = synthetic()
    parameters["vref_taps"] = parameters["vref_taps"][::-1]
    with pytest.raises(ModelError):
        LaneModel(parameters)


def test_bad_calls_fail():
    model = LaneModel(synthetic())
    rng = np.random.default_rng(0)
    for bits in ([0, 2, 1], [0.5, 1.0], [], [[0, 1]], ["0", "1"]):
        with pytest.raises(ModelError):
            model.decisions(bits, 46, 46, 0, rng)
    with pytest.raises(ModelError):
        model.decisions([0, 1], 64, 46, 0, rng)
    with pytest.raises(ModelError):
        model.decisions([0, 1], 46, 46, 128, rng)
    with pytest.raises(ModelError):
        model.cal_q(256, 0)
    with pytest.raises(ModelError):
        model.cal_q(10, 0, rcal_scale=0.0)
    json.dumps(model.parameters)


# characterisation bench


def bench(name="blocks"):
    import importlib
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    return importlib.import_module(name)


def superposed(model, bits, t0, step=0.5e-12):
    """Waveform of the model's pad for bits launched from t0."""
    phases = np.arange(0.0, UI, step)
    v = np.stack([model.pad_voltage(bits, phase) for phase in phases], axis=1).ravel()
    t = t0 + (np.arange(bits.size)[:, None] * UI + phases[None, :]).ravel()
    return t, v


def test_step_responses_come_back_from_their_superposition():
    model_bench = bench()
    parameters = synthetic()
    parameters["crosstalk"] = {"start": 0.0, "step": STEP, "shifts": [], "rise": []}
    model = LaneModel(parameters)
    bits, edges, t_stop = model_bench.step_pattern()
    assert sorted({row for _, row in edges}) == [1, 4, 5, 8]
    assert t_stop < model_bench.T0 + (bits.size + 16) * UI
    t, v = superposed(model, np.concatenate([bits, np.ones(16, np.uint8)]), model_bench.T0)
    start, rows, swing, repeats, high = model_bench.step_responses(t, v, model.vddq, bits, edges)
    assert high == pytest.approx(model.vddq, abs=1e-9)
    assert swing == pytest.approx(model.swing, abs=1e-4)
    assert repeats < 1e-4
    ages = start + np.arange(rows[1].size) * model_bench.GRID
    for row, response in rows.items():
        expected = model.data.at(np.full(ages.shape, row), ages)
        assert np.max(np.abs(response - expected)) < 1e-3, row
    # a rising edge after one zero differs from one after four, and falls are negative
    assert np.max(np.abs(rows[1] - rows[4])) > 0.005
    assert rows[8][-1] == pytest.approx(-model.swing, abs=1e-4)


def test_crosstalk_responses_take_each_aggressor_alone():
    model_bench = bench()
    t = np.arange(0.0, 6e-9, 0.5e-12)
    first = model_bench.T0 + model_bench.XT_FIRST * UI
    second = first + model_bench.XT_WINDOW * UI
    bump = lambda at, size: size * np.exp(-((t - at - 60e-12) / 15e-12) ** 2)
    v = 0.7 + bump(first, 0.004) + bump(second, -0.002)
    one, two = model_bench.crosstalk_responses(t, v)
    assert one.max() == pytest.approx(0.004, abs=1e-5) and abs(one.min()) < 1e-5
    assert two.min() == pytest.approx(-0.002, abs=1e-5) and abs(two.max()) < 1e-5


def test_settle_and_operating_point_reader(tmp_path):
    model_bench = bench()
    response = np.linspace(0, 0.24, 200)
    out, change = model_bench.settle_to(response, 0.25, 50)
    assert out[-1] == pytest.approx(0.25) and out[0] == 0.0 and change == pytest.approx(0.01)
    path = tmp_path / "op.dat"
    path.write_text("v(a) v(b)\n0.5 0.25\n")
    assert model_bench.read_point(path)[1] == {"v(a)": 0.5, "v(b)": 0.25}
    for text in ("v(a) v(b)\n0.5\n", "v(a)\n", "v(a)\nnan\n", "v(a)\nx\n"):
        path.write_text(text)
        with pytest.raises(Exception):
            model_bench.read_point(path)
    with pytest.raises(Exception):
        model_bench.read_point(tmp_path / "none.dat")


def test_odd_skew_moves_only_the_odd_slots():
    # sample in the middle of the 20 ps ramp: a later odd clock sees more of a rising edge
    parameters = ramp_model(t0=ARRIVE + 10e-12)
    parameters["strobe"]["odd_skew"] = [2e-12] * 128
    model = LaneModel(parameters)
    model.taps = np.asarray(model.taps).copy()
    model.taps[0] = model.vddq - model.swing + 0.55 * model.swing
    bits = np.array(([0] * 6 + [1] * 6) * 10)
    decided = model.decisions(bits, 0, 0, 0, np.random.default_rng(0))
    instant = model.sampling_instant(0)
    lag = int(round((instant - (ARRIVE + 10e-12)) / -UI))
    rising = np.flatnonzero((bits[1:] == 1) & (bits[:-1] == 0)) + 1 + lag
    rising = rising[(rising > 20) & (rising < bits.size)]
    assert rising.size > 4
    assert all(decided[k] == k % 2 for k in rising)


def test_tails_follow_their_exponential_to_the_dc_level():
    model_bench = bench()
    grid = model_bench.GRID
    t = np.arange(int(8 * UI / grid) + 1) * grid
    final, tau = 0.25, 4 * UI
    response = final - 0.02 * np.exp(-t / tau)
    length = int(16 * UI / grid) + 1
    longer, change = model_bench.extend_tail(response, final, length)
    assert longer.size == length and longer[-1] == pytest.approx(final)
    at = int(12 * UI / grid)
    assert longer[at] == pytest.approx(final - 0.02 * np.exp(-at * grid / tau), abs=2e-5)
    assert np.array_equal(longer[:response.size], response)
    # a falling step's tail, and one that rings, which is only blended
    longer, _ = model_bench.extend_tail(-response, -final, length)
    assert longer[at] == pytest.approx(-final + 0.02 * np.exp(-at * grid / tau), abs=2e-5)
    ringing = final + 0.01 * np.cos(t / 20e-12)
    longer, change = model_bench.extend_tail(ringing, final, length)
    assert longer[-1] == pytest.approx(final) and longer[at] == pytest.approx(ringing[-1])


def test_generated_tt_file_loads_and_says_how_it_was_made():
    path = CASES / "lane_model_tt.json"
    first = path.read_text().splitlines()[0]
    assert "generated" in first and "benches/model.py" in first
    model = LaneModel.load(path)
    assert model.memory * UI >= 8 * UI and model.swing == pytest.approx(0.25, abs=0.03)
    bits = prbs7(16 + model.memory)
    decided = model.decisions(bits, 41, 41, 35, np.random.default_rng(0))
    assert decided.dtype == np.uint8 and decided.size == bits.size


def test_training_codes_are_read_or_refused(tmp_path, monkeypatch):
    model_bench = bench("model")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(Exception):
        model_bench.train_codes(tmp_path / "params.json", tmp_path)
    (tmp_path / "benches").mkdir()
    script = tmp_path / "benches" / "train.py"
    written = {"swing_code": 112, "vref_codes": [41, 43], "delay_code": 35, "status": 3, "locked": True}
    for text, status, good in ((json.dumps(written), 0, True), (json.dumps(written), 3, False),
                               ('{"swing_code": 1', 0, False), (json.dumps(written | {"locked": False}), 3, True),
                               (None, 0, False), (json.dumps(written), 1, False)):
        body = "import sys\nout = sys.argv[sys.argv.index('--out') + 1]\n"
        if text is not None:
            body += f"open(out, 'w').write({text!r})\n"
        script.write_text(body + f"sys.exit({status})\n")
        if good:
            codes = model_bench.train_codes(tmp_path / "params.json", tmp_path)
            assert codes["vref_codes"] == [41, 43] and codes["delay_code"] == 35
        else:
            with pytest.raises(Exception):
                model_bench.train_codes(tmp_path / "params.json", tmp_path)


def test_strobe_table_is_filled_between_its_codes(monkeypatch):
    import types
    model_bench = bench()
    table = {code: (150e-12 + 1e-12 * code, 151e-12 + 1e-12 * code) for code in model_bench.STROBE_CODES}
    fake = types.SimpleNamespace(delay_table=lambda corner, codes, folder: dict(table))
    monkeypatch.setitem(__import__("sys").modules, "strobe", fake)
    corner = types.SimpleNamespace(folder=Path("."))
    even, odd = model_bench.strobe_timing(corner)
    assert even.size == 128 and even[37] == pytest.approx(187e-12) and odd[37] - even[37] == pytest.approx(1e-12)
    table[64] = (100e-12, 100e-12)
    with pytest.raises(Exception):
        model_bench.strobe_timing(corner)
    del table[64]
    with pytest.raises(Exception):
        model_bench.strobe_timing(corner)


def test_side_by_side_returns_every_result_and_raises_a_failure():
    import time
    model_bench = bench()
    assert model_bench.side_by_side({"slow": lambda: (time.sleep(0.1), 1)[1], "fast": lambda: 2}) == \
        {"slow": 1, "fast": 2}
    with pytest.raises(model_bench.spice.BenchFailure, match="broken"):
        model_bench.side_by_side({"fine": lambda: 1, "broken": lambda: 1 / 0})


def test_idle_cores_follow_the_load(monkeypatch):
    model_bench = bench()
    monkeypatch.setattr(model_bench.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(model_bench.os, "getloadavg", lambda: (12.3, 0.0, 0.0))
    assert model_bench.idle_cores() == 1
    monkeypatch.setattr(model_bench.os, "getloadavg", lambda: (2.2, 0.0, 0.0))
    assert model_bench.idle_cores() == 5
    assert model_bench.side_by_side({"a": lambda: 1, "b": lambda: 2, "c": lambda: 3}, jobs=1) == \
        {"a": 1, "b": 2, "c": 3}


def test_a_run_from_zero_says_uic_and_others_do_not():
    model_bench = bench()
    assert model_bench.tran(1e-9, ["v(x)"], "x.dat", model_bench.FROM_ZERO)[2].endswith(" uic")
    assert not model_bench.tran(1e-9, ["v(x)"], "x.dat", model_bench.SOLVER)[2].endswith("uic")


def step_run_attempts(monkeypatch, errors):
    """The settings that step_run tries when each run raises the next error."""
    model_bench = bench()
    tried = []

    def run(jobs, folder):
        tried.append(jobs[0].deck)
        error = errors[len(tried) - 1]
        if error:
            raise model_bench.spice.BenchFailure(error)
        return {"data": (None, Path(folder))}

    monkeypatch.setattr(model_bench, "data_deck", lambda corner, bits, pins, t_stop, settings=None:
                        settings or model_bench.SOLVER)
    monkeypatch.setattr(model_bench.spice, "run", run)
    monkeypatch.setattr(model_bench.waveform, "read_wrdata", lambda path: (np.array([0.0, 2e-9]), {}))
    monkeypatch.setattr(model_bench, "log", lambda text: None)

    class Corner:
        folder = Path("/nonexistent")

    model_bench.step_run(Corner(), [], [], 2e-9)
    return tried, model_bench


NO_OP = "data: Timestep too small; the operating point could not be simulated"
ON_STEP = "data: Timestep too small at 1.2 ns"


def test_a_step_run_without_an_operating_point_tries_the_shunt_first(monkeypatch):
    tried, model_bench = step_run_attempts(monkeypatch, [NO_OP, None])
    assert tried == [model_bench.SOLVER, model_bench.SHUNTED]
    assert "rshunt" in model_bench.SHUNTED["options"] and not model_bench.SHUNTED.get("uic")


def test_a_step_run_whose_shunted_operating_point_fails_runs_from_zero(monkeypatch):
    tried, model_bench = step_run_attempts(monkeypatch, [NO_OP, NO_OP, None])
    assert tried == [model_bench.SOLVER, model_bench.SHUNTED, model_bench.FROM_ZERO]


def test_a_step_run_that_stops_on_its_step_goes_to_the_reference_step(monkeypatch):
    tried, model_bench = step_run_attempts(monkeypatch, [ON_STEP, None])
    assert tried == [model_bench.SOLVER, model_bench.REFERENCE]


def test_a_step_run_with_another_error_fails(monkeypatch):
    with pytest.raises(RuntimeError):
        step_run_attempts(monkeypatch, ["data: no such file", None])
