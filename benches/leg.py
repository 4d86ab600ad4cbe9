#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# leg.py              Emphasis leg trip levels on a slow pad ramp
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

from aldep import spice  # noqa: E402
from aldep.waveform import crossings, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# bench constants
# -----------------------------------------------------------------------------
RATE       = 1e-3 / 100e-12   # V/s, pad ramp: 1 mV per 100 ps
RATE_SLACK = 1.05             # steepest pad slope accepted before a trip, over RATE
PAD_OHM    = 1                # a leg's 2 mA moves the pad 2 mV at most
SOURCE_OHM = 100
EDGE_2080  = 15e-12
SETTLE     = 0.5e-9           # between an enable edge and the ramp's start
LEAD       = 1e-9             # least time from arming to a trip
SLOPE_SPAN = 1e-9             # window before a trip over which the pad's slope is read
STEP       = 1e-12
STEP_MAX   = 4e-12            # the emphasis bench's leg decks' ceiling

# source levels, fraction of vddq
RAMP_DN    = (0.84, 0.62)
RAMP_UP    = (0.80, 1.00)

# Mismatch: the slicer's 12 mV a device at 8 fins, scaled by the square root
# of each input device's fin count.
SEEDS      = range(1, 21)
SLICER_SIGMA, SLICER_FINS = 12e-3, 8
PAIR_FINS  = {"dn": 12, "up": 4}
SEEDS_ENV  = "LEG_SEEDS"
PARALLEL   = 1

WAVES = ["v(pad)", "v(t_dn)", "v(t_up)", "v(en_dn)", "v(en_up_b)", "v(xdn.trip)", "v(xup.trip)", "v(vddq)"]


class BenchError(spice.BenchFailure):
    pass


class NoTrip(BenchError):
    pass


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def trip_level(time, pad, tap, trip, vddq, armed_at, falling, rate=RATE):
    """Pad voltage less tap voltage at the trip of an armed leg.

    falling names the down leg, whose pad falls towards its tap. The trip is
    trip's first rise through vddq / 2 after armed_at, at least LEAD later.
    The pad must approach the tap no faster than rate * RATE_SLACK over the
    SLOPE_SPAN before the trip. Returns volts, positive where the pad is
    above its tap.
    """
    time = np.asarray(time, dtype=float)
    pad, tap, trip = (np.asarray(wave, dtype=float) for wave in (pad, tap, trip))
    if not (time.size == pad.size == tap.size == trip.size) or time.size < 2:
        raise BenchError("trip level needs matching time, pad, tap and trip waveforms")
    if not np.all(np.isfinite(np.concatenate([time, pad, tap, trip]))) or not vddq > 0:
        raise BenchError("trip level needs finite waveforms and a positive vddq")
    name = "down" if falling else "up"
    try:
        rises = crossings(time, trip, 0.5 * vddq, "rise")
    except ValueError as error:
        raise BenchError(str(error)) from error
    if not time[0] <= armed_at < time[-1] or np.interp(armed_at, time, trip) >= 0.5 * vddq:
        raise BenchError(f"the {name} leg is not armed and clear at {armed_at:g} s")
    rises = rises[rises > armed_at]
    if rises.size == 0:
        raise NoTrip(f"the {name} leg never trips after {armed_at:g} s")
    at = float(rises[0])
    if at - armed_at < LEAD + SLOPE_SPAN:
        raise BenchError(f"the {name} leg trips {1e12 * (at - armed_at):.0f} ps after arming, before its ramp")

    slope = (np.interp(at, time, pad) - np.interp(at - SLOPE_SPAN, time, pad)) / SLOPE_SPAN
    towards = -slope if falling else slope
    if not 0 < towards <= rate * RATE_SLACK:
        raise BenchError(f"pad slope {slope:.3g} V/s before the {name} leg's trip is not a slow ramp towards its tap")
    return float(np.interp(at, time, pad) - np.interp(at, time, tap))


def spread(levels):
    """Mean, sample sigma and the level farthest from zero, with its index."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise BenchError("a spread needs two or more finite trip levels")
    worst = int(np.argmax(np.abs(levels)))
    return float(levels.mean()), float(levels.std(ddof=1)), float(levels[worst]), worst


def pair_sigma(fins):
    """Threshold sigma of one input device of fins fins."""
    if not fins > 0:
        raise BenchError(f"an input device needs fins, not {fins}")
    return SLICER_SIGMA * np.sqrt(SLICER_FINS / fins)


def shifts(seed):
    """Threshold shifts (dn pad, dn tap, up pad, up tap) of one seed, in volts."""
    rng = np.random.default_rng(seed)
    dn = rng.normal(0.0, pair_sigma(PAIR_FINS["dn"]), 2)
    up = rng.normal(0.0, pair_sigma(PAIR_FINS["up"]), 2)
    return float(dn[0]), float(dn[1]), float(up[0]), float(up[1])


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def schedule(vddq, rate=RATE):
    """Times (s) of the ramp plan: dn arm, dn ramp, dn disarm, up arm, up ramp, end."""
    if not vddq > 0:
        raise BenchError(f"vddq {vddq} is not usable")
    dn_time = abs(RAMP_DN[0] - RAMP_DN[1]) * vddq / rate
    up_time = abs(RAMP_UP[1] - RAMP_UP[0]) * vddq / rate
    arm_dn = SETTLE
    ramp_dn = arm_dn + SETTLE
    off_dn = ramp_dn + dn_time + SETTLE
    arm_up = off_dn + 2 * SETTLE
    ramp_up = arm_up + SETTLE
    stop = ramp_up + up_time + SETTLE
    return {"arm_dn": arm_dn, "ramp_dn": ramp_dn, "off_dn": off_dn, "arm_up": arm_up,
            "ramp_up": ramp_up, "ramp_up_end": ramp_up + up_time, "stop": stop}


def leg_deck(corner, wave_file, shift=(0.0, 0.0, 0.0, 0.0)):
    """Both legs, dev_ref and the pad clamps, as in drv, the pad ramped slowly
    past each armed leg in turn."""
    plan = schedule(corner.vddq)
    edge = EDGE_2080 / 0.6
    dn_top, dn_bottom = RAMP_DN
    up_bottom, up_top = RAMP_UP
    pad = [(0, dn_top), (plan["ramp_dn"], dn_top), (plan["off_dn"] - SETTLE, dn_bottom),
           (plan["off_dn"] + SETTLE, up_bottom), (plan["ramp_up"], up_bottom),
           (plan["ramp_up_end"], up_top), (plan["stop"], up_top)]
    pad_text = " ".join(f"{time:.6g} {{{level}*vddq}}" for time, level in pad)
    en_dn = (f"0 0 {plan['arm_dn']:.6g} 0 {plan['arm_dn'] + edge:.6g} {{vdd}} "
             f"{plan['off_dn']:.6g} {{vdd}} {plan['off_dn'] + edge:.6g} 0")
    en_up_b = f"0 {{vdd}} {plan['arm_up']:.6g} {{vdd}} {plan['arm_up'] + edge:.6g} 0"
    dvt = [f"{value:.6g}" for value in shift]
    wire = spice.wire_param()
    return f"""emphasis legs on a slow pad ramp
.include {corner.header}
.include {corner.netlist}

Vdd     vdd      0  {{vdd}}
Vddq    vddq     0  {{vddq}}

* pad from a slow ramp through the loaded bus's impedance
Vpad    pad_src  0  pwl({pad_text})
Rpad    pad_src  pad  {PAD_OHM}

* enables with real edges, as the predriver gives them
Ven     en_src   0  pwl({en_dn})
Ren     en_src   en_dn  {SOURCE_OHM}
Venb    enb_src  0  pwl({en_up_b})
Renb    enb_src  en_up_b  {SOURCE_OHM}

* legs and their taps, as in drv
Xdn     pad en_dn t_dn vddq 0     emph_leg_dn dvt_pad={dvt[0]} dvt_tap={dvt[1]} {wire}
Xup     pad en_up_b t_up vddq 0   emph_leg_up dvt_pad={dvt[2]} dvt_tap={dvt[3]} {wire}
Xref    vddq 0 t_cal t_dn t_up    dev_ref
Xesd    pad vddq 0                pad_esd

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP:g} {plan['stop']:.6g} 0 {STEP_MAX:g}
wrdata {wave_file} {' '.join(WAVES)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# run
# -----------------------------------------------------------------------------
def read_columns(path, names, error=BenchError):
    """Named columns of a wrdata file, each of which must be present."""
    try:
        time, columns = read_wrdata(path)
    except ValueError as reason:
        raise error(str(reason)) from reason
    missing = [name for name in names if name not in columns]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    return time, {name: columns[name] for name in names}


def read_run(path):
    return read_columns(path, WAVES)


def levels_of_run(time, waves, missing_trip=False):
    """(dn, up) trip levels less their taps, in volts, from one ramp run.

    With missing_trip, a leg that never trips on its ramp gives None, and
    its ramp's farthest pad less its tap is the bound it lies beyond.
    Returns ((dn, up), (dn bound, up bound)).
    """
    vddq = float(np.median(waves["v(vddq)"]))
    try:
        arm_dn = crossings(time, waves["v(en_dn)"], 0.5 * vddq, "rise")
        arm_up = crossings(time, waves["v(en_up_b)"], 0.5 * vddq, "fall")
    except ValueError as error:
        raise BenchError(str(error)) from error
    if arm_dn.size != 1 or arm_up.size != 1:
        raise BenchError("each leg must be armed exactly once")
    levels = []
    bounds = []
    for armed_at, tap, trip, falling in ((arm_dn[0], "v(t_dn)", "v(xdn.trip)", True),
                                         (arm_up[0], "v(t_up)", "v(xup.trip)", False)):
        difference = waves["v(pad)"] - waves[tap]
        after = time > armed_at
        bounds.append(float(difference[after].min() if falling else difference[after].max()))
        try:
            levels.append(trip_level(time, waves["v(pad)"], waves[tap], waves[trip], vddq, armed_at, falling))
        except NoTrip:
            if not missing_trip:
                raise
            levels.append(None)
    return tuple(levels), tuple(bounds)


def trip_levels(corner, seeds=(), parallel=PARALLEL):
    """Nominal and seeded trip levels less their taps, each as in levels_of_run.
    A seed whose leg never trips on its ramp gives None for that leg."""
    runs = [("nominal", (0.0, 0.0, 0.0, 0.0))] + [(f"seed{seed}", shifts(seed)) for seed in seeds]
    jobs = [spice.Job(f"leg_{name}", leg_deck(corner, f"leg_{name}.txt", shift), (f"leg_{name}.txt",))
            for name, shift in runs]
    done = spice.run(jobs, corner.folder, parallel=parallel if seeds else 1)
    levels = {}
    for name, _ in runs:
        time, waves = read_run(done[f"leg_{name}"][1] / f"leg_{name}.txt")
        levels[name] = levels_of_run(time, waves, missing_trip=name != "nominal")
    return levels


def seed_count(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get(SEEDS_ENV, "0")
    try:
        count = int(text)
    except ValueError as error:
        raise BenchError(f"{SEEDS_ENV}={text!r} is not a count") from error
    if not 0 <= count <= len(SEEDS):
        raise BenchError(f"{SEEDS_ENV} must lie in 0..{len(SEEDS)}")
    return count


def main():
    corner = spice.corner_from_environment()
    seeds = list(SEEDS)[:seed_count()]
    levels = trip_levels(corner, seeds)
    dn, up = levels["nominal"][0]
    print(f"trip_dn_mv = {1e3 * dn:.4g}")
    print(f"trip_up_mv = {1e3 * up:.4g}")
    if not seeds:
        return

    # mismatch, one line a seed, then the spread of each leg
    for leg in ("dn", "up"):
        sigma = pair_sigma(PAIR_FINS[leg])
        print(f"{leg} pair: {PAIR_FINS[leg]} fins a device, {1e3 * sigma:.1f} mV a device, "
              f"{1e3 * sigma * np.sqrt(2):.1f} mV a pair")
    for seed in seeds:
        found, bounds = levels[f"seed{seed}"]
        text = [f"mismatch_trip_{leg}_mv = {1e3 * level:.4g}" if level is not None
                else f"{leg} leg no trip on its ramp (beyond {1e3 * bound:+.1f} mV)"
                for leg, level, bound in zip(("dn", "up"), found, bounds)]
        print(f"seed {seed:2d}: {', '.join(text)}")
    for index, leg in enumerate(("dn", "up")):
        tripped = [seed for seed in seeds if levels[f"seed{seed}"][0][index] is not None]
        mean, sigma, worst, at = spread([levels[f"seed{seed}"][0][index] for seed in tripped])
        print(f"mismatch_{leg}_mean_mv = {1e3 * mean:.4g}")
        print(f"mismatch_{leg}_sigma_mv = {1e3 * sigma:.4g}")
        print(f"mismatch_{leg}_worst_mv = {1e3 * worst:.4g}")
        print(f"mismatch_{leg}_worst_seed = {tripped[at]}")
        print(f"mismatch_{leg}_no_trip = {len(seeds) - len(tripped)}")


if __name__ == "__main__":
    try:
        main()
    except spice.BenchFailure as error:
        print(f"leg bench: {error}", file=sys.stderr)
        sys.exit(1)
