#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lanechecks.py       PRBS mode and scan points on the transistor lane
# -----------------------------------------------------------------------------
import argparse
import copy
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import align, eye, lanemodel, pattern, spice, waveform  # noqa: E402
import lane  # noqa: E402
import model as model_bench  # noqa: E402
import prbs_count  # noqa: E402
from blocks import T0, UI, child_cpu, log  # noqa: E402

LANE          = 0
PRBS_BITS     = 1024          # serial bits counted in the PRBS run, half on each slicer
SCAN_BITS     = 128           # serial bits counted at each scan point
MODEL_SLOTS   = 8192          # model decisions behind each edge search
MODEL_LONG    = 65536         # model decisions behind each point's error ratio
MODEL_START   = 64            # model slots left out at the start, an even number
EDGE_RATIO    = 1e-2          # a slicer's model error ratio that places a window edge
MODEL_SEED    = 11

# bytes read before the first counted one: the received bits that may precede
# bit 0, the start-up bits and the checker's own history
FIRST_BYTE_BITS = lane.PRE_DATA_BITS + lane.SETTLE_BITS + pattern.HISTORY


class CheckFailure(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# inputs
# -----------------------------------------------------------------------------
def corner_model(corner):
    """The corner's committed lane model, made by make model-params."""
    path = ROOT / "tests" / "cases" / f"lane_model_{corner.name}.json"
    if not path.is_file():
        raise CheckFailure(f"no lane model {path} for corner {corner.name}")
    parameters = json.loads(path.read_text())
    return path, parameters, lanemodel.LaneModel(parameters)


def environment_count(name, default, least):
    text = os.environ.get(name, str(default))
    try:
        value = int(text)
    except ValueError as error:
        raise CheckFailure(f"garbled {name}: {text!r}") from error
    if value < least or value % 8:
        raise CheckFailure(f"{name} must be whole bytes and at least {least}, not {value}")
    return value


# -----------------------------------------------------------------------------
# transistor runs
# -----------------------------------------------------------------------------
def stop_time(model, delay, counted):
    """End of a run that reads counted bits after the first counted byte."""
    _, middle, _ = model_bench.model_eye_at(model, pattern.device_pattern(model_bench.LANE_BITS, LANE, False), delay)
    first_byte = math.ceil(FIRST_BYTE_BITS / 8)
    return T0 + middle + (8 * first_byte + counted + 8) * UI + lane.DES_LATENCY


def point_job(corner, name, bits, swing, vrefs, delay, t_stop, shifts):
    settings = dict(lane.FAST[corner.name] if corner.name in lane.FAST else lane.FAST["ff"])
    return lane.lane_job(corner, bits, swing, vrefs, delay, t_stop, {}, settings, shifts, name=name)


def received(t, columns, bits, corner):
    """Serial bits read from the deserialiser after bit 0's eye centre, the
    first bit sampled with both clocks steady, and the first byte whose 30
    bits before it were all sampled with steady clocks."""
    found = eye.measure_eye(t, columns["v(dq_rx)"], bits, UI, T0, skip=lane.SKIP_BITS, max_latency_ui=40)
    middle = lane.eye_middle(t, columns["v(dq_rx)"], bits, UI, T0, found, lane.SKIP_BITS)
    crossings = [waveform.crossings(t, columns[f"v(clk_{phase})"], corner.vdd / 2, "rise") for phase in ("e", "o")]
    steady = max(lane.steady_from(times, 2 * UI) for times in crossings)
    first = max(0, int(math.ceil((steady - middle) / UI)))
    _, words = lane.received_words(t, columns, corner.vdd, middle)
    first_byte = int(math.ceil((lane.PRE_DATA_BITS + first + pattern.HISTORY) / 8))
    return lane.serial_bits(words), first, first_byte, middle, crossings


def margins(t, columns, bits, middle, crossings, first, offsets):
    """Each slicer's smallest margin (V) over the bits sampled with steady
    clocks, read against its vref plus its offset; negative when a bit is on
    the wrong side."""
    found = []
    for phase, times, offset in zip(("e", "o"), crossings, offsets):
        threshold = columns[f"v(vref_{phase})"] + float(offset)
        found.append(lane.slicer_sampling(t, columns["v(dq_rx)"], threshold, times, bits, middle, UI,
                                          range(first, bits.size))[1])
    return found


def counts(serial, bits, first, first_byte, counted, prbs15, work):
    """The checker's counts over exactly counted bits from first_byte, made by
    prbs_check in Icarus and by the Python copy of its rule, which must agree,
    and the comparison of the received bits with those sent."""
    needed = 8 * first_byte + counted
    if serial.size < needed:
        raise CheckFailure(f"the run read {serial.size} bits, fewer than the {needed} needed")
    serial = serial[:needed]
    even, odd, per_slicer = prbs_count.rtl_counts(serial, prbs15, first_byte, work)
    copy = pattern.slicer_counts(serial, prbs15, first_byte)
    if (even, odd, per_slicer) != copy:
        raise CheckFailure(f"prbs_check counted {even}, {odd} and the rule's copy {copy[0]}, {copy[1]}")
    match = align.align_bits(bits[first:], serial, lane.MAX_SLIP, min_slip=-lane.PRE_DATA_BITS - first)
    return {"even": even, "odd": odd, "bits": per_slicer, "compare_errors": match.errors,
            "compared": match.checked, "slip": match.slip}


def quiet_model(parameters):
    """The lane model without slicer noise or strobe jitter, as a transistor
    run without noise sources sees the lane."""
    quiet = copy.deepcopy(parameters)
    quiet["slicer"]["noise_sigma"] = 0.0
    quiet["strobe"]["jitter_sigma"] = 0.0
    return lanemodel.LaneModel(quiet)


def model_counts(model, quiet, offsets, prbs15, point, counted, first_byte, seed):
    """The model's checker counts at a point over the same number of bits as
    the transistor run, with and without its noise and jitter, and its error
    ratio per slicer over a long run."""
    delay, vref_e, vref_o = point
    rng = np.random.default_rng(seed)
    short = MODEL_START + 8 * first_byte + counted
    sent = pattern.device_pattern(short, LANE, prbs15)
    decided = model.decisions(sent, vref_e, vref_o, delay, rng, *offsets)
    even, odd, bits = pattern.slicer_counts(decided[MODEL_START:], prbs15, first_byte)
    decided = model.decisions(pattern.device_pattern(MODEL_START + MODEL_LONG, LANE, prbs15), vref_e, vref_o,
                              delay, rng, *offsets)
    long_even, long_odd, long_bits = pattern.slicer_counts(decided[MODEL_START:], prbs15, 4)

    # the same crosstalk draw as the first run
    decided = quiet.decisions(sent, vref_e, vref_o, delay, np.random.default_rng(seed), *offsets)
    quiet_even, quiet_odd, _ = pattern.slicer_counts(decided[MODEL_START:], prbs15, first_byte)
    return {"even": even, "odd": odd, "bits": bits, "quiet_even": quiet_even, "quiet_odd": quiet_odd,
            "ratio_even": long_even / long_bits,
            "ratio_odd": long_odd / long_bits, "ratio_bits": long_bits}


# -----------------------------------------------------------------------------
# scan points
# -----------------------------------------------------------------------------
def model_ratio(model, offsets, point, seed=MODEL_SEED):
    """The model's error ratio (even, odd) at a point, PRBS7, over MODEL_SLOTS decisions."""
    delay, vref_e, vref_o = point
    bits = pattern.device_pattern(MODEL_START + MODEL_SLOTS, LANE, False)
    decided = model.decisions(bits, vref_e, vref_o, delay, np.random.default_rng(seed), *offsets)
    even, odd, counted = pattern.slicer_counts(decided[MODEL_START:], False, 4)
    return even / counted, odd / counted


def first_failing(codes, failing):
    """The first code of codes at which failing(code) holds, or None."""
    for code in codes:
        if failing(code):
            return code
    return None


def scan_points(model, offsets, trained):
    """Trained point, just outside the model's vref edge of each slicer (its
    lower one, both in one run), just outside the nearer delay edge, and a
    delay half a UI from the trained one."""
    delay, vref_e, vref_o = trained
    codes = range(lanemodel.VREF_CODES)

    edge_e = first_failing(reversed(codes[:vref_e]), lambda code: model_ratio(
        model, offsets, (delay, code, vref_o))[0] >= EDGE_RATIO)
    edge_o = first_failing(reversed(codes[:vref_o]), lambda code: model_ratio(
        model, offsets, (delay, vref_e, code))[1] >= EDGE_RATIO)
    if edge_e is None or edge_o is None:
        raise CheckFailure("the model finds no lower vref edge for a slicer at the trained delay")

    def delay_fails(code):
        return max(model_ratio(model, offsets, (code, vref_e, vref_o))) >= EDGE_RATIO

    late = first_failing(range(delay + 1, lanemodel.DELAY_CODES), delay_fails)
    early = first_failing(range(delay - 1, -1, -1), delay_fails)
    sides = [code for code in (late, early) if code is not None]
    if not sides:
        raise CheckFailure("the model finds no delay edge in the delay range")
    delay_edge = min(sides, key=lambda code: abs(code - delay))

    target = model.tdly_of(delay) + UI / 2
    if target > model.tdly[-1]:
        target = model.tdly_of(delay) - UI / 2
    far = int(np.argmin(np.abs(model.tdly - target)))
    return {"trained": (delay, vref_e, vref_o), "vref_edge": (delay, edge_e, edge_o),
            "delay_edge": (delay_edge, vref_e, vref_o), "far": (far, vref_e, vref_o)}


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def trained_codes(corner, path, parameters):
    codes = model_bench.train_codes(path, corner.folder, tuple(parameters["slicer"]["offsets"]))
    if not codes["locked"]:
        raise CheckFailure(f"the logic did not lock on the model ({codes['status']})")
    return codes


def run_points(corner, model, parameters, codes, points, prbs15, counted, stored=None):
    """Every point's transistor run in turn, its checker counts and the
    model's, each reported as its run ends. With stored, each point's
    waveforms are read from that earlier run's folder instead."""
    quiet = quiet_model(parameters)
    offsets = tuple(parameters["slicer"]["offsets"])
    shifts = tuple(parameters["slicer"]["shifts"])
    swing = codes["swing_code"]
    (corner.folder / "circuit.sp").write_text(lane.circuit_text(corner.netlist))
    t_stop = max(stop_time(model, delay, counted) for delay, _, _ in points.values())
    bits = pattern.device_pattern(int(math.ceil((t_stop - T0) / UI)) + 8, LANE, prbs15)
    log(f"{len(points)} run(s) of {bits.size} bits of lane {LANE}'s PRBS{15 if prbs15 else 7} to "
        f"{t_stop * 1e9:.2f} ns, one at a time, swing code {swing}")

    for index, (name, point) in enumerate(points.items()):
        delay, vref_e, vref_o = point
        started = time.monotonic()
        job = point_job(corner, name, bits, swing, (vref_e, vref_o), delay, t_stop, shifts)
        if stored is None:
            place = spice.run([job], corner.folder)[name][1]
        else:
            place = Path(stored) / name
            if (place / f"{name}.sp").read_text() != job.deck.replace(str(corner.folder), str(stored)):
                raise CheckFailure(f"the stored deck {place / name}.sp is not this point's")
        t, columns = waveform.read_wrdata(place / f"{name}.dat")
        if t[-1] < t_stop * 0.999:
            raise CheckFailure(f"{name} stopped at {t[-1] * 1e9:.3f} of {t_stop * 1e9:.3f} ns")
        serial, first, first_byte, middle, crossings = received(t, columns, bits, corner)
        lane_found = counts(serial, bits, first, first_byte, counted, prbs15, corner.folder / name / "checker")
        lane_found["margins"] = margins(t, columns, bits, middle, crossings, first, offsets)
        model_found = model_counts(model, quiet, offsets, prbs15, point, counted, first_byte, MODEL_SEED + index)
        report(name, point, lane_found, model_found, first_byte, prbs15, time.monotonic() - started)


def report(name, point, lane_found, model_found, first_byte, prbs15, wall):
    delay, vref_e, vref_o = point
    log(f"{name}: delay {delay}, vref {vref_e} (even) and {vref_o} (odd); prbs_check counts from byte "
        f"{first_byte} of the deserialiser's output, PRBS{15 if prbs15 else 7}; the comparison with the bits "
        f"sent found {lane_found['compare_errors']} errors in {lane_found['compared']} at slip "
        f"{lane_found['slip']}; the model's ratio is over {model_found['ratio_bits']} bits a slicer")
    print(f"{name}_delay_code = {delay}")
    print(f"{name}_vref_code_e = {vref_e}")
    print(f"{name}_vref_code_o = {vref_o}")
    print(f"{name}_errors_e = {lane_found['even']}")
    print(f"{name}_errors_o = {lane_found['odd']}")
    print(f"{name}_bits_per_slicer = {lane_found['bits']}")
    print(f"{name}_model_errors_e = {model_found['even']}")
    print(f"{name}_model_errors_o = {model_found['odd']}")
    print(f"{name}_model_quiet_errors_e = {model_found['quiet_even']}")
    print(f"{name}_model_quiet_errors_o = {model_found['quiet_odd']}")
    print(f"{name}_sample_margin_e_mv = {lane_found['margins'][0] * 1e3:.2f}")
    print(f"{name}_sample_margin_o_mv = {lane_found['margins'][1] * 1e3:.2f}")
    print(f"{name}_model_ratio_e = {model_found['ratio_even']:.4g}")
    print(f"{name}_model_ratio_o = {model_found['ratio_odd']:.4g}")
    print(f"{name}_wall_min = {wall / 60:.1f}")


def parse(argv=None):
    parser = argparse.ArgumentParser(description="PRBS mode and scan points on the transistor lane")
    parser.add_argument("mode", choices=("prbs", "scan"))
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.monotonic()
    corner = spice.corner_from_environment()
    path, parameters, model = corner_model(corner)
    codes = trained_codes(corner, path, parameters)
    trained = (codes["delay_code"], *codes["vref_codes"])
    log(f"codes from {codes['status']} on {path.name}: swing {codes['swing_code']}, vref "
        f"{trained[1]} and {trained[2]}, delay {trained[0]}")
    offsets = tuple(parameters["slicer"]["offsets"])
    stored = os.environ.get("LANE_STORED") or None

    if options.mode == "prbs":
        counted = environment_count("PRBS_BITS", PRBS_BITS, 254)
        run_points(corner, model, parameters, codes, {"prbs15": trained}, True, counted, stored)
    else:
        counted = environment_count("SCAN_BITS", SCAN_BITS, 64)
        points = scan_points(model, offsets, trained)
        for name, point in points.items():
            ratio = model_ratio(model, offsets, point)
            log(f"{name}: model error ratio {ratio[0]:.3g} (even), {ratio[1]:.3g} (odd) over "
                f"{MODEL_SLOTS // 2} bits a slicer, PRBS7, edges placed at {EDGE_RATIO:g}")
        run_points(corner, model, parameters, codes, points, False, counted, stored)
    print(f"cpu_min = {(time.process_time() + child_cpu()) / 60:.1f}")
    print(f"wall_min = {(time.monotonic() - started) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckFailure, prbs_count.CountFailure, spice.BenchFailure, lane.LaneFailure, lanemodel.ModelError,
            ValueError, RuntimeError) as error:
        print(f"lanechecks: {error}", file=sys.stderr)
        sys.exit(1)
