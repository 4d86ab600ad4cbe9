#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py            Lane model bench, and the lane bench beyond it
# -----------------------------------------------------------------------------
import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from aldep import eye, lanemodel, prbs, spice, stateye  # noqa: E402
from aldep.codes import stop_step  # noqa: E402
import blocks  # noqa: E402
import drift  # noqa: E402
import lane  # noqa: E402
from blocks import T0, UI, child_cpu, log  # noqa: E402

VREF_START    = 46
EYE_NOISE_MV  = stateye.NOISE_MV
EYE_JITTER_PS = stateye.JITTER_PS
LANE_BITS     = 176           # a PRBS7 run as long as the lane's
SKIP_BITS     = 16            # start-up bits left out of every eye, as in the lane


# -----------------------------------------------------------------------------
# codes
# -----------------------------------------------------------------------------
def train_codes(params, folder, offsets=(0.0, 0.0)):
    """Codes from the real logic on the model (benches/train.py, Icarus under
    cocotb), every lane's slicers carrying offsets (even, odd). Its exit
    status 3 means the sequence ran but did not lock, which is kept as a
    result."""
    script = ROOT / "benches" / "train.py"
    if not script.exists():
        raise spice.BenchFailure(f"{script} is missing: the codes must come from the logic")
    out = folder / "codes.json"
    out.unlink(missing_ok=True)
    work = folder / "train"
    work.mkdir(exist_ok=True)
    command = [sys.executable, str(script), "--params", str(params), "--out", str(out), "--work", str(work),
               "--offsets", *(repr(float(value)) for value in offsets)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 3) or not out.exists():
        raise spice.BenchFailure(f"benches/train.py failed (exit {done.returncode}); see {folder / 'train.log'}")
    try:
        found = json.loads(out.read_text())
        codes = {"swing_code": int(found["swing_code"]), "vref_codes": [int(code) for code in found["vref_codes"]],
                 "delay_code": int(found["delay_code"]), "status": f"the logic on the model, status {found['status']}",
                 "locked": bool(found["locked"]), "stop_step": stop_step(found["status"])}
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise spice.BenchFailure(f"benches/train.py wrote unusable codes: {error}") from error
    if len(codes["vref_codes"]) != 2:
        raise spice.BenchFailure(f"benches/train.py wrote {len(codes['vref_codes'])} vref codes for the lane, not 2")
    if codes["locked"] != (done.returncode == 0):
        raise spice.BenchFailure("benches/train.py's exit status and its locked flag disagree")
    return codes


def cpu_per_bit(model, repeats=2000, seed=2):
    """CPU seconds of decisions() per new bit, called word by word as the logic bench calls it."""
    bits = prbs.prbs7(16 + model.memory)
    rng = np.random.default_rng(seed)
    started = time.process_time()
    for _ in range(repeats):
        model.decisions(bits, VREF_START, VREF_START, 64, rng)
    return (time.process_time() - started) / (repeats * 16)


# -----------------------------------------------------------------------------
# sampling point
# -----------------------------------------------------------------------------
def wrapped(offset):
    """Offset folded into [-UI/2, UI/2): whole UI only rename the bit sampled."""
    return (offset + UI / 2) % UI - UI / 2


def sampling_offsets(model, delay):
    """Sampling instant of the even and the odd slicer's slot 0, from the launch of bit 0."""
    even = model.sampling_instant(delay)
    return even, even + float(model.odd_skew[delay])


def model_eye_at(model, bits, delay, t_end=None, skip=SKIP_BITS):
    """The model's inner eye at dq_rx for bits (bit 0 launched at time zero),
    up to t_end, measured as the lane measures its own; the middle of its
    opening for bit 0; and each slicer's sampling offset from that middle,
    positive when it samples late."""
    t, v = stateye.model_waveform(model, bits)
    if t_end is not None:
        keep = t <= t_end
        t, v = t[keep], v[keep]
    found = eye.measure_eye(t, v, bits, UI, 0.0, skip=skip, max_latency_ui=40)
    middle = lane.eye_middle(t, v, bits, UI, 0.0, found, skip)
    offsets = [wrapped(instant - middle) for instant in sampling_offsets(model, delay)]
    return found, middle, offsets


def eye_height_error(model_height, lane_height):
    """Model's eye height against the transistor lane's, in % of the lane's (signed)."""
    if not (math.isfinite(model_height) and math.isfinite(lane_height)) or lane_height <= 0:
        raise spice.BenchFailure(f"no eye height to compare: model {model_height}, lane {lane_height}")
    return 100.0 * (model_height - lane_height) / lane_height


# -----------------------------------------------------------------------------
# transistor lane
# -----------------------------------------------------------------------------
def transistor_lane(corner, parameters, model, codes):
    """The whole lane on transistors at the trained codes, each slicer with
    its mismatch, and the model on the same bits. Prints the lane's figures."""
    swing, (vref_e, vref_o), delay = codes["swing_code"], codes["vref_codes"], codes["delay_code"]
    offsets = tuple(parameters["slicer"]["offsets"])
    shifts = tuple(parameters["slicer"]["shifts"])
    folder = corner.folder
    (folder / "circuit.sp").write_text(lane.circuit_text(corner.netlist))

    # every node of the reference networks settled at the trained codes
    done = spice.run([lane.reference_job(corner, vref_e, vref_o)], folder)
    levels = lane.read_references(done["references"][1] / "references.raw")

    # the model's eye centre of bit 0 sets where the checked bits end
    _, middle, _ = model_eye_at(model, prbs.prbs7(LANE_BITS), delay)
    t_stop = T0 + middle + (lane.SETTLE_BITS + lane.CHECK_BITS + 8) * UI + lane.DES_LATENCY
    bits = prbs.prbs7(int(math.ceil((t_stop - T0) / UI)) + 8)
    t, columns = lane.simulate(corner, bits, swing, (vref_e, vref_o), delay, t_stop, levels, shifts)
    found = lane.results(t, columns, bits, corner, offsets)

    # the model over the same bits and the same span
    model_eye, model_middle, predicted = model_eye_at(model, bits, delay, t_end=t[-1] - T0)
    error = eye_height_error(model_eye.height, found["eye"].height)

    final, match = found["eye"], found["match"]
    log(f"bit 0's eye centre at dq_rx is {(found['middle'] - T0) * 1e12:.1f} ps after T0 on transistors and "
        f"{model_middle * 1e12:.1f} ps on the model; clocks steady from {found['steady'] * 1e9:.3f} ns, so the "
        f"check starts at bit {found['first']}; {found['words']} words read")
    print(f"bit_errors = {match.errors}")
    print(f"bits_checked = {match.checked}")
    print(f"bit_slip = {match.slip}")
    print(f"eye_height_mv = {final.height * 1e3:.2f}")
    print(f"eye_width_ui = {final.width_ui:.3f}")
    print(f"eye_centre_mv = {final.centre * 1e3:.2f}")
    print(f"model_same_bits_eye_mv = {model_eye.height * 1e3:.2f}")
    print(f"eye_height_error_pct = {abs(error):.2f}")
    print(f"eye_height_error_signed_pct = {error:.2f}")
    for phase, label, guess in (("e", "even", predicted[0]), ("o", "odd", predicted[1])):
        offset, margin, count = found["sampling"][phase]
        log(f"{label} slicer: {count} clock crossings on the checked bits; threshold its vref plus "
            f"{offsets[0 if phase == 'e' else 1] * 1e3:+.2f} mV; a positive offset samples late")
        print(f"sample_offset_ps = {offset * 1e12:.2f}")
        print(f"sample_margin_mv = {margin * 1e3:.2f}")
        print(f"model_sample_offset_ps = {guess * 1e12:.2f}")
        print(f"model_offset_error_ps = {(guess - offset) * 1e12:.2f}")
    for phase, label in (("e", "even"), ("o", "odd")):
        log(f"vref_{phase} ({label}) at the first checked bit less its level at the end of the run, each "
            f"averaged over one clock period")
        print(f"vref_start_mv = {found['vref_start'][phase] * 1e3:.3f}")
    log("energy per bit: VDD, VDDQ, the victim's termination, an eighth of the strobe path's supply and of "
        "the strobe pair's terminations, and the bench clock sources' drive")
    for key, value in found["parts"].items():
        print(f"energy_{key}_pj = {value:.4f}")
    print(f"energy_pj_per_bit = {sum(found['parts'].values()):.4f}")


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def parse(argv=None):
    parser = argparse.ArgumentParser(description="lane model bench")
    parser.add_argument("--lane", action="store_true",
                        help="go on to the whole transistor lane on the trained codes and compare it with the model")
    parser.add_argument("--synthetic", metavar="PATH",
                        help="write closed-form synthetic tt parameters to PATH and stop (no simulation)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    if options.synthetic:
        parameters = lanemodel.synthetic()
        parameters["about"] = ("synthetic tt lane model parameters, not simulated: closed-form shapes "
                               "written by python3 benches/model.py --synthetic")
        lanemodel.LaneModel(parameters)
        lanemodel.write_parameters(parameters, options.synthetic)
        return 0

    corner = spice.corner_from_environment()
    parameters, cpu = blocks.characterise(corner)
    path = lanemodel.write_parameters(parameters, corner.folder / "lane_model.json")
    model = lanemodel.LaneModel.load(path)

    # Codes from the logic on the model, each slicer with its own offset: the
    # lane bench trains once, the model bench in its drift case's run.
    offsets = tuple(parameters["slicer"]["offsets"])
    drift_figures = {}
    if options.lane:
        codes = train_codes(path, corner.folder, offsets)
    else:
        codes, drift_figures, _ = drift.run(corner, parameters, corner.folder)
    cpu["training" if options.lane else "training and drift"] = child_cpu() - sum(cpu.values())
    vref_e, vref_o = codes["vref_codes"]
    delay = codes["delay_code"]
    print(f"training_locked = {int(codes['locked'])}")
    print(f"training_stop_step = {codes['stop_step']}")
    print(f"swing_code = {codes['swing_code']}")
    print(f"characterised_swing_code = {parameters['calibration']['code']}")
    print(f"vref_code_e = {vref_e}")
    print(f"vref_code_o = {vref_o}")
    print(f"delay_code = {delay}")
    print(f"slicer_offset_e_mv = {offsets[0] * 1e3:.2f}")
    print(f"slicer_offset_o_mv = {offsets[1] * 1e3:.2f}")
    slicer = parameters["slicer"]
    log(f"slicer noise from {slicer['noise_source']}; it is n in each model decision "
        f"d = [v(ts) + n > vref + vos], while the eye at 1e-12 assumes {EYE_NOISE_MV:g} mV rms")
    print(f"slicer_noise_mv = {slicer['noise_sigma'] * 1e3:.3f}")
    print(f"slicer_noise_error_mv = {slicer['noise_error'] * 1e3:.3f}")

    if options.lane:
        transistor_lane(corner, parameters, model, codes)
        cpu["lane"] = child_cpu() - sum(cpu.values())
        print(f"lane_bench_cpu_s = {time.process_time() + child_cpu():.1f}")
        log("CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items())
            + f", Python {time.process_time():.1f}")
        return 0

    # statistical eye through the trained point, each slicer at its own threshold
    instants = sampling_offsets(model, delay)
    eyes = [stateye.statistical_eye(model, instant, model.vref(code) + offset)
            for instant, code, offset in zip(instants, (vref_e, vref_o), offsets)]
    _, _, predicted = model_eye_at(model, prbs.prbs7(LANE_BITS), delay)
    per_bit = cpu_per_bit(model)

    print(f"model_training_locked = {int(codes['locked'])}")
    print(f"model_eye_height_mv = {min(found.height for found in eyes) * 1e3:.2f}")
    print(f"model_eye_width_ui = {min(found.width_ui for found in eyes):.3f}")
    print(f"noise_mv_assumed = {EYE_NOISE_MV:g}")
    print(f"jitter_ps_assumed = {EYE_JITTER_PS:g}")
    print(f"model_cpu_s_per_bit = {per_bit:.3g}")
    for guess in predicted:
        print(f"model_sample_offset_ps = {guess * 1e12:.2f}")
    print(f"model_swing_mv = {parameters['data']['swing'] * 1e3:.2f}")
    print(f"model_repeat_error_mv = {parameters['checks']['repeat_mv']:.3f}")
    print(f"model_tail_adjust_mv = {parameters['checks']['settle_adjust_mv']:.3f}")
    for name, value in drift_figures.items():
        print(f"{name} = {value}")
    total = time.process_time() + child_cpu()
    print(f"model_bench_cpu_s = {total:.1f}")
    log(f"codes from {codes['status']}; eye at 1e-12 is a model estimate with {EYE_NOISE_MV:g} mV rms noise and "
        f"{EYE_JITTER_PS:g} ps rms jitter assumed")
    log("CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items())
        + f", Python {time.process_time():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchFailure, lanemodel.ModelError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
