# -----------------------------------------------------------------------------
# test_leg_bench.py   Measurements of the leg trip-level bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "leg.py"
spec = importlib.util.spec_from_file_location("leg_bench", BENCH)
leg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leg)

BenchError = leg.BenchError
VDDQ = 0.7
RATE = leg.RATE


# -----------------------------------------------------------------------------
# a slow ramp with a known trip
# -----------------------------------------------------------------------------
def ramp_run(falling, offset, rate=RATE, tap=0.50, armed_at=0.5e-9, kick=0.0):
    """Pad ramping past tap, and a trip node that rises 20 ps after the pad
    is offset past the tap; the leg's turn-off then kicks the pad back."""
    time = np.arange(0, 20e-9, 2e-12)
    start = 3e-9
    sign = -1 if falling else 1
    pad = tap - sign * 0.04 + sign * rate * np.clip(time - start, 0, None)
    level = tap + offset
    past = (pad - level) * sign >= 0
    at = time[np.argmax(past)]
    trip = np.interp(time, [0, at, at + 20e-12, time[-1]], [0, 0, VDDQ, VDDQ])
    pad = pad - sign * kick * (time > at + 15e-12)
    return time, pad, np.full(time.size, tap), trip, armed_at, at


@pytest.mark.parametrize("falling, offset", [(True, 0.004), (True, -0.007), (False, 0.003), (False, -0.012)])
def test_trip_level_known_answer(falling, offset):
    time, pad, tap, trip, armed_at, _ = ramp_run(falling, offset)
    level = leg.trip_level(time, pad, tap, trip, VDDQ, armed_at, falling)
    assert level == pytest.approx(offset, abs=0.2e-3)


def test_trip_level_reads_the_pad_at_the_crossing_not_after_it():
    """The pad kicked back 20 mV once the trip is under way leaves the level alone."""
    time, pad, tap, trip, armed_at, _ = ramp_run(True, 0.004, kick=0.020)
    assert leg.trip_level(time, pad, tap, trip, VDDQ, armed_at, True) == pytest.approx(0.004, abs=0.2e-3)


def test_trip_level_rejects_a_fast_ramp():
    time, pad, tap, trip, armed_at, _ = ramp_run(True, 0.004, rate=2 * RATE)
    with pytest.raises(BenchError):
        leg.trip_level(time, pad, tap, trip, VDDQ, armed_at, True)


def test_trip_level_rejects_a_pad_moving_away():
    """A down leg whose pad rises to its trip is read with the wrong direction."""
    time, pad, tap, trip, armed_at, _ = ramp_run(False, 0.004)
    with pytest.raises(BenchError):
        leg.trip_level(time, pad, tap, trip, VDDQ, armed_at, True)


def test_trip_level_needs_a_trip_after_arming():
    time, pad, tap, trip, armed_at, at = ramp_run(True, 0.004)
    with pytest.raises(BenchError):
        leg.trip_level(time, pad, tap, np.zeros(time.size), VDDQ, armed_at, True)
    with pytest.raises(BenchError):
        leg.trip_level(time, pad, tap, trip, VDDQ, at + 1e-9, True)      # already high at arming
    with pytest.raises(BenchError):
        leg.trip_level(time, pad, tap, trip, VDDQ, at - 0.5e-9, True)    # trips before its ramp


def test_trip_level_needs_matching_finite_waveforms():
    time, pad, tap, trip, armed_at, _ = ramp_run(True, 0.004)
    with pytest.raises(BenchError):
        leg.trip_level(time, pad[:-1], tap, trip, VDDQ, armed_at, True)
    bad = pad.copy()
    bad[100] = np.nan
    with pytest.raises(BenchError):
        leg.trip_level(time, bad, tap, trip, VDDQ, armed_at, True)


# -----------------------------------------------------------------------------
# spread over seeds
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("levels, worst, at", [([0.002, -0.009, 0.005], -0.009, 1),
                                               ([0.005, 0.009, -0.002], 0.009, 1),
                                               ([-0.009, 0.002, 0.005], -0.009, 0),
                                               ([0.005, 0.002, -0.009], -0.009, 2)])
def test_spread_picks_the_farthest_level_in_any_order(levels, worst, at):
    mean, sigma, found, index = leg.spread(levels)
    assert found == pytest.approx(worst)
    assert index == at
    assert mean == pytest.approx(np.mean(levels))
    assert sigma == pytest.approx(np.std(levels, ddof=1))


def test_spread_needs_finite_levels():
    with pytest.raises(BenchError):
        leg.spread([0.001])
    with pytest.raises(BenchError):
        leg.spread([0.001, np.nan])


def test_sigma_scales_with_the_root_of_the_fins():
    assert leg.pair_sigma(8) == pytest.approx(12e-3)
    assert leg.pair_sigma(12) == pytest.approx(9.80e-3, abs=0.01e-3)
    assert leg.pair_sigma(4) == pytest.approx(16.97e-3, abs=0.01e-3)
    with pytest.raises(BenchError):
        leg.pair_sigma(0)


def test_shifts_are_fixed_by_the_seed():
    assert leg.shifts(3) == leg.shifts(3)
    assert leg.shifts(3) != leg.shifts(4)
    draws = np.array([leg.shifts(seed) for seed in range(1, 401)])
    assert np.std(draws[:, 0]) == pytest.approx(leg.pair_sigma(leg.PAIR_FINS["dn"]), rel=0.15)
    assert np.std(draws[:, 3]) == pytest.approx(leg.pair_sigma(leg.PAIR_FINS["up"]), rel=0.15)


def test_seed_count_from_the_environment():
    assert leg.seed_count({}) == 0
    assert leg.seed_count({"LEG_SEEDS": "20"}) == 20
    for text in ("twenty", "-1", "21"):
        with pytest.raises(BenchError):
            leg.seed_count({"LEG_SEEDS": text})


# -----------------------------------------------------------------------------
# deck and files
# -----------------------------------------------------------------------------
class Corner:
    name = "tt"
    header = Path("/none/header.spice")
    netlist = Path("/none/cells.spice")
    vddq = 0.7


def test_ramps_are_slow_enough():
    plan = leg.schedule(VDDQ)
    dn = abs(leg.RAMP_DN[0] - leg.RAMP_DN[1]) * VDDQ / (plan["off_dn"] - leg.SETTLE - plan["ramp_dn"])
    up = abs(leg.RAMP_UP[1] - leg.RAMP_UP[0]) * VDDQ / (plan["ramp_up_end"] - plan["ramp_up"])
    assert dn <= 1e-3 / 100e-12 * 1.0001
    assert up <= 1e-3 / 100e-12 * 1.0001
    with pytest.raises(BenchError):
        leg.schedule(0)


def test_deck_drives_the_pad_through_a_resistor_and_passes_the_shifts():
    deck = leg.leg_deck(Corner(), "w.txt", (0.001, -0.002, 0.003, -0.004))
    lines = deck.splitlines()
    assert any(line.split()[:3] == ["Rpad", "pad_src", "pad"] for line in lines if line.strip())
    assert not any(line.split()[:2] == ["Vpad", "pad"] for line in lines if line.strip())
    dn = next(line for line in lines if line.startswith("Xdn"))
    up = next(line for line in lines if line.startswith("Xup"))
    assert "dvt_pad=0.001" in dn and "dvt_tap=-0.002" in dn
    assert "dvt_pad=0.003" in up and "dvt_tap=-0.004" in up


def test_run_file_must_hold_every_column(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(pad)\n0 0.7\n1e-12 0.7\n")
    with pytest.raises(BenchError):
        leg.read_run(path)
    path.write_text("time " + " ".join(leg.WAVES) + "\n0 " + " ".join(["0.7"] * len(leg.WAVES)) + "\n1e-12 x\n")
    with pytest.raises(BenchError):
        leg.read_run(path)
    with pytest.raises(BenchError):
        leg.read_run(tmp_path / "missing.txt")


def test_levels_of_run_need_one_arming_each():
    time = np.arange(0, 10e-9, 5e-12)
    waves = {name: np.zeros(time.size) for name in leg.WAVES}
    waves["v(vddq)"][:] = VDDQ
    with pytest.raises(BenchError):
        leg.levels_of_run(time, waves)


def both_legs(up_offset=0.003, dn_offset=-0.004):
    """A run with the down leg armed at 0.5 ns over a falling ramp, then the
    up leg armed at 17 ns over a rising one; up_offset None never trips it."""
    time = np.arange(0, 32e-9, 5e-12)
    tap_dn, tap_up = 0.49, 0.66
    pad = np.interp(time, [0, 1e-9, 15e-9, 16e-9, 17.5e-9, 31.5e-9, 32e-9],
                    [0.58, 0.58, 0.44, 0.60, 0.60, 0.74, 0.74])
    en_dn = np.where((time > 0.5e-9) & (time < 15e-9), VDDQ, 0.0)
    en_up_b = np.where(time > 17e-9, 0.0, VDDQ)
    trip_dn = np.where((time > 1e-9) & (time < 15e-9) & (pad <= tap_dn + dn_offset), VDDQ, 0.0)
    trip_up = np.zeros(time.size)
    if up_offset is not None:
        trip_up = np.where((time > 17.5e-9) & (pad >= tap_up + up_offset), VDDQ, 0.0)
    return time, {"v(pad)": pad, "v(t_dn)": np.full(time.size, tap_dn), "v(t_up)": np.full(time.size, tap_up),
                  "v(en_dn)": en_dn, "v(en_up_b)": en_up_b, "v(xdn.trip)": trip_dn, "v(xup.trip)": trip_up,
                  "v(vddq)": np.full(time.size, VDDQ)}


def test_levels_of_run_known_answer():
    time, waves = both_legs()
    (dn, up), _ = leg.levels_of_run(time, waves)
    assert dn == pytest.approx(-0.004, abs=0.1e-3)
    assert up == pytest.approx(0.003, abs=0.1e-3)


def test_a_seed_that_never_trips_gives_its_bound():
    time, waves = both_legs(up_offset=None)
    with pytest.raises(leg.NoTrip):
        leg.levels_of_run(time, waves)
    (dn, up), (_, bound) = leg.levels_of_run(time, waves, missing_trip=True)
    assert dn == pytest.approx(-0.004, abs=0.1e-3)
    assert up is None
    assert bound == pytest.approx(0.74 - 0.66, abs=1e-6)
