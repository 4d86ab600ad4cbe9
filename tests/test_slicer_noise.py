# ---------------------------------------------------------------------------
# test_slicer_noise.py  Measurements of the slicer noise bench
# ---------------------------------------------------------------------------
import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from aldep import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "slicer_noise.py"
spec = importlib.util.spec_from_file_location("slicer_noise_bench", BENCH)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


# ---------------------------------------------------------------------------
# Gaussian fit
# ---------------------------------------------------------------------------
def draw(sigma, mean, count=4000, span=10e-3, seed=3):
    rng = np.random.default_rng(seed)
    inputs = rng.uniform(-span, span, count)
    decisions = (inputs + rng.normal(0.0, sigma, count) > mean).astype(int)
    return inputs, decisions


def test_fit_finds_known_sigma_and_mean():
    mean, sigma = noise.fit_gaussian(*draw(3e-3, 0.5e-3))
    assert sigma == pytest.approx(3e-3, rel=0.06)
    assert mean == pytest.approx(0.5e-3, abs=0.2e-3)


def test_fit_tells_a_factor_of_two():
    _, narrow = noise.fit_gaussian(*draw(1.5e-3, 0.0))
    _, wide = noise.fit_gaussian(*draw(3e-3, 0.0))
    assert narrow == pytest.approx(1.5e-3, rel=0.08)
    assert wide / narrow == pytest.approx(2.0, rel=0.12)


def test_fit_keeps_the_offset_sign():
    low, _ = noise.fit_gaussian(*draw(2e-3, -2e-3))
    high, _ = noise.fit_gaussian(*draw(2e-3, +2e-3))
    assert low == pytest.approx(-2e-3, abs=0.3e-3)
    assert high == pytest.approx(+2e-3, abs=0.3e-3)


def test_fit_rejects_swapped_decisions():
    inputs, decisions = draw(3e-3, 0.0)
    with pytest.raises(ValueError, match="swapped"):
        noise.fit_gaussian(inputs, 1 - decisions)


def test_fit_rejects_bad_input():
    inputs, decisions = draw(3e-3, 0.0, count=200)
    with pytest.raises(ValueError):
        noise.fit_gaussian(inputs, np.ones_like(decisions))
    with pytest.raises(ValueError):
        noise.fit_gaussian(inputs, (inputs > 0).astype(int))
    with pytest.raises(ValueError):
        noise.fit_gaussian(inputs[:-1], decisions)
    with pytest.raises(ValueError):
        noise.fit_gaussian(np.where(inputs > 9e-3, np.nan, inputs), decisions)
    with pytest.raises(ValueError):
        noise.fit_gaussian(inputs, 2 * decisions)
    with pytest.raises(ValueError):
        noise.fit_gaussian(inputs[:10], decisions[:10])


def test_coarse_estimate_bridges_a_clean_step():
    inputs = np.array([-4e-3, -2e-3, 1e-3, 3e-3] * 6)
    decisions = (inputs > 0).astype(int)
    mean, sigma = noise.coarse_estimate(inputs, decisions)
    assert mean == pytest.approx(-0.5e-3)
    assert sigma == pytest.approx(3e-3)

    # overlapping decisions go to the full fit
    mean, sigma = noise.coarse_estimate(*draw(3e-3, 1e-3))
    assert sigma == pytest.approx(3e-3, rel=0.06)


# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------
def clocked(levels, vdd=0.7):
    """A clock and complementary outputs holding one level a cycle."""
    t = np.arange(0, (len(levels) + 1) * noise.PERIOD, 0.5e-12)
    phase = ((t - 30e-12) % noise.PERIOD) < noise.PERIOD / 2
    clk = np.where((t >= 30e-12) & phase, vdd, 0.0)
    cycle = np.clip(np.floor((t - 30e-12 - 20e-12) / noise.PERIOD).astype(int), 0, len(levels) - 1)
    q = np.where(np.asarray(levels)[cycle] == 1, vdd, 0.0)
    return t, clk, q, vdd - q


def test_crossings_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert noise.rising_crossings(t, v, 0.5) == pytest.approx([0.5, 3.0])
    assert noise.rising_crossings(t, v, 0.75) == pytest.approx([0.75, 3.5])


def test_decisions_follow_q():
    levels = [1, 0, 0, 1, 0, 1]
    t, clk, q, qb = clocked(levels)
    decided, edges = noise.read_decisions(t, clk, q, qb, 0.7, len(levels))
    assert list(decided) == levels
    assert edges[1] - edges[0] == pytest.approx(noise.PERIOD, abs=1e-12)

    # qb and q swapped read as the opposite decisions
    decided, _ = noise.read_decisions(t, clk, qb, q, 0.7, len(levels))
    assert list(decided) == [1 - level for level in levels]


def test_decisions_fail_on_a_short_or_unresolved_run():
    levels = [1, 0, 1, 0]
    t, clk, q, qb = clocked(levels)
    with pytest.raises(ValueError):
        noise.read_decisions(t, clk, q, qb, 0.7, 6)
    with pytest.raises(ValueError):
        noise.read_decisions(t, clk, q, q, 0.7, 4)


# ---------------------------------------------------------------------------
# cell and noise sources
# ---------------------------------------------------------------------------
def test_cell_devices_and_core():
    ports, devices = noise.slicer_devices((ROOT / "cells" / "slicer.sp").read_text())
    assert ports == ["in", "ref", "clk", "q", "qb", "vdd", "vss"]
    assert len(devices) == 27
    core = {device[0] for device in noise.core_devices(ports, devices)}
    assert core == {"ntail", "nin", "nref", "nlatm", "nlatp", "nlpm", "nlpp",
                    "nrom", "nrop", "nrxm", "nrxp"}
    fins = {device[0]: device[5] for device in devices}
    assert fins["nin"] == 8 and fins["nlatm"] == 6 and fins["nrom"] == 2


def test_cell_parse_fails_on_a_garbled_netlist():
    with pytest.raises(ValueError):
        noise.slicer_devices(".subckt other a b\nN1 a b 0 0 nmos_slvt nfin=1\n.ends\n")
    with pytest.raises(ValueError):
        noise.slicer_devices(".subckt slicer in ref clk q qb vdd vss\nN1 q in vss vss nmos_slvt l=20n\n.ends\n")


def test_noise_source_scale():
    tables = {"nmos_slvt": (np.array([0.0, 0.35, 0.7]), np.array([1e-14, 1e-12, 2e-12]))}
    device = [("nin", "xm", "in", "tail", "nmos_slvt", 8)]
    ports = ["in", "ref", "clk", "q", "qb", "vdd", "vss"]
    lines = noise.noise_lines(ports, device, tables, np.array([100e-12]), seed=1)
    source = lines[-1]
    assert source.startswith("Bn_nin  xs.xm  xs.tail  I = v(w_nin)")
    assert "v(pad)-v(xs.tail)" in source

    # 1e-12 A/sqrt(Hz) per fin on 8 fins, samples 0.5 ps apart: 1e-12 * sqrt(8 / 1e-12)
    assert "0.350,2.8284e-06" in source


def test_tables_need_every_point():
    log = "\n".join(f"table nmos_slvt {k} {1e-13 * (k + 1):.4e}" for k in range(15))
    tables = noise.read_tables(log, ["nmos_slvt"], 0.7)
    assert tables["nmos_slvt"][1][6] == pytest.approx(7e-13)
    with pytest.raises(ValueError):
        noise.read_tables(log, ["nmos_slvt", "pmos_slvt"], 0.7)
    with pytest.raises(ValueError):
        noise.read_tables(log.replace("table nmos_slvt 3", "table nmos_slvt 33"), ["nmos_slvt"], 0.7)
    with pytest.raises(ValueError):
        noise.read_tables(log.replace("4.0000e-13", "-4.0000e-13"), ["nmos_slvt"], 0.7)


# ---------------------------------------------------------------------------
# statistical error and the lane model's short run
# ---------------------------------------------------------------------------
def test_sigma_error_known_answer():
    # every input one sigma from the mean: information per decision phi(1)^2 / (Phi(1) Phi(-1)) / sigma^2
    sigma, count = 3e-3, 100
    inputs = np.resize([-sigma, sigma], count)
    expected = sigma / np.sqrt(count * 0.24197 ** 2 / (0.84134 * 0.15866))
    assert noise.sigma_error(inputs, 0.0, sigma) == pytest.approx(expected, rel=1e-3)
    assert noise.sigma_error(np.resize(inputs, 4 * count), 0.0, sigma) == pytest.approx(expected / 2, rel=1e-3)
    assert noise.sigma_error(2 * inputs, 0.0, 2 * sigma) == pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("sigma", [2.5e-3, 4e-3])
def test_short_runs_spread_as_their_stated_error(sigma):
    levels = noise.SHORT_PRIOR * np.resize(noise.SHORT_LEVELS, noise.SHORT)
    fits = []
    rng = np.random.default_rng(11)
    for _ in range(400):
        decisions = (levels + rng.normal(0.0, sigma, levels.size) > -1e-3).astype(int)
        try:
            fits.append(noise.fit_gaussian(levels, decisions)[1])
        except ValueError:
            fits.append(0.0)
    # the spread is read between percentiles, since a few runs nearly separate and fit a small sigma
    stated = noise.sigma_error(levels, -1e-3, sigma)
    low, middle, high = np.percentile(fits, [15.87, 50, 84.13])
    assert 0.8 * stated < (high - low) / 2 < 1.3 * stated
    assert abs(middle - sigma) < 0.5 * stated
    assert np.mean(np.array(fits) < sigma / 2) < 0.03


@pytest.mark.parametrize("inputs, mean, sigma", [
    (np.array([1e-3, -1e-3, np.nan]), 0.0, 1e-3),
    (np.array([1e-3]), 0.0, 1e-3),
    (np.array([1e-3, -1e-3]), 0.0, 0.0),
    (np.array([1e-3, -1e-3]), np.nan, 1e-3),
    (np.full(50, 2e-3), 0.0, 1e-3),                  # one level cannot tell mean from sigma
])
def test_sigma_error_refuses_bad_input(inputs, mean, sigma):
    with pytest.raises(ValueError):
        noise.sigma_error(inputs, mean, sigma)


def test_short_run_fits_a_known_slicer(monkeypatch, tmp_path):
    seen = {}

    def decide(corner, folder, label, inputs, ports, devices, tables, phase, seed):
        seen["inputs"] = inputs
        rng = np.random.default_rng(seed)
        return (inputs + rng.normal(0.0, 2.5e-3, inputs.size) > -1e-3).astype(int)[noise.WARM_UP:]

    monkeypatch.setattr(noise, "prepare", lambda corner, folder: ([], [], {}, 0.0))
    monkeypatch.setattr(noise, "decide", decide)
    sigma, error, mean, count = noise.short_run(None, tmp_path, count=4002)
    assert count == 4002
    assert sorted(set(np.round(seen["inputs"] / noise.SHORT_PRIOR, 6))) == sorted(noise.SHORT_LEVELS)
    assert abs(sigma - 2.5e-3) < 3 * error and error < 0.1e-3
    assert mean == pytest.approx(-1e-3, abs=0.2e-3)


def test_short_run_fails_when_every_decision_is_the_same(monkeypatch, tmp_path):
    monkeypatch.setattr(noise, "prepare", lambda corner, folder: ([], [], {}, 0.0))
    monkeypatch.setattr(noise, "decide", lambda *args: np.ones(noise.SHORT, dtype=int))
    with pytest.raises(ValueError):
        noise.short_run(None, tmp_path)


# ---------------------------------------------------------------------------
# the kit's device noise, through ngspice
# ---------------------------------------------------------------------------
@pytest.fixture()
def typical(tmp_path):
    models = PDK / "ngspice" / "7nm_TT.pm"
    osdi = PDK / "osdi" / "bsimcmg.osdi"
    if not models.is_file() or not osdi.is_file():
        pytest.fail(f"the ASAP7 models are missing under {PDK}")
    header = tmp_path / "header.spice"
    header.write_text(f".include {models}\n.temp 25\n.param vdd=0.7\n.param vddq=0.7\n"
                      ".param rfac=1\n.param cfac=1\n.param rcalfac=1\n")
    for name in ("noise_tables", "noise_pilot"):
        (tmp_path / name).mkdir()
        (tmp_path / name / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return spice.Corner("tt", header, ROOT / "cells" / "slicer.sp", tmp_path, 0.7, 0.7, 25.0, {})


def test_device_table_from_noise_analysis(typical):
    done = spice.run([spice.Job("noise_tables", noise.table_deck(typical, ["nmos_slvt"]))], typical.folder)
    points, density = noise.read_tables(done["noise_tables"][0], ["nmos_slvt"], 0.7)["nmos_slvt"]

    # about 4kT x gm per fin in saturation, gm near 0.1 mS at 0.4 V
    at = int(round(0.4 / noise.TABLE_STEP))
    assert points[at] == pytest.approx(0.4)
    assert 0.9e-12 < density[at] < 2.0e-12
    assert density[0] < 0.1 * density[at]


def test_slicer_decides_without_noise(typical):
    inputs = np.array([-10e-3, 10e-3, 10e-3, -10e-3])
    spice.run([spice.Job("noise_pilot", noise.bench_deck(typical, inputs, "pilot"), ("wave.txt",))],
              typical.folder)
    t, (clk, q, qb) = noise.read_wave(typical.folder / "noise_pilot" / "wave.txt", 3)
    decided, _ = noise.read_decisions(t, clk, q, qb, 0.7, 4)
    assert list(decided) == [0, 1, 1, 0]


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert noise.cli() == 1
    assert "missing environment" in capsys.readouterr().err
