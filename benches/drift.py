#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drift.py            Supply step and temperature ramp on the lane model
# -----------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import sys
import time
from collections import OrderedDict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests/logic"))

from aldep import drift, lanemodel, spice, stateye  # noqa: E402
from aldep.codes import stop_step  # noqa: E402
import blocks  # noqa: E402

# -----------------------------------------------------------------------------
# case settings
# -----------------------------------------------------------------------------
STROBE_CODES   = (0, 127)     # delay codes each point measures; the corner's table is scaled
# At tt a 25 C step moves the sampling point against the data by about 3.5 ps
# and the swing by about 4 mV, against 10 ps and 24 mV at the supply step,
# through which the trained codes kept the eye open. Smaller steps would take
# the bench over its CPU budget.
STEP_C         = 25.0         # largest temperature step between two retracks
RETRACK_PERIOD = 256          # ctl_clk800 cycles in run mode between retracks
HOLD_RETRACKS  = 1            # retracks at the corner's temperature after the supply step
SEED           = 1
WORD_LIMIT     = 400000       # words allowed from the supply step to the last retrack
POINT_JOBS     = 3            # drift points side by side at most, on idle cores
EYE_JOBS       = 3
R_BUS          = 40.0         # off-chip bus termination of the swing's operating point


def log(text):
    print(text, file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# drift points
# -----------------------------------------------------------------------------
def point_name(vdd, temp):
    return f"v{round(vdd * 1000):d}_t{'m' if temp < 0 else ''}{abs(round(temp)):d}"


def point_corner(corner, vdd, temp, folder):
    """The corner's process and passives at another supply and temperature:
    its own header, its own folder and the corner's netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    lines, seen = [], set()
    for line in Path(corner.header).read_text().splitlines():
        word = line.split("=")[0].strip().lower()
        if word.startswith(".temp"):
            line, word = f".temp {temp:g}", ".temp"
        elif word in (".param vdd", ".param vddq"):
            line = f"{word}={vdd:g}"
        seen.add(word)
        lines.append(line)
    missing = [word for word in (".temp", ".param vdd", ".param vddq") if word not in seen]
    if missing:
        raise spice.BenchFailure(f"the corner's header {corner.header} has no {', '.join(missing)} line")
    header = folder / "header.spice"
    header.write_text(f"* {corner.name} at {vdd:g} V and {temp:g} C, drift point\n" + "\n".join(lines) + "\n")
    return spice.Corner(f"{corner.name} {vdd:g} V {temp:g} C", header, Path(corner.netlist), folder,
                        vdd, vdd, temp, dict(corner.params))


def swing_deck(point, code):
    import driver
    return "\n".join([
        f"* ALDEP swing at code {code}, {point.name}", f".include {point.header}", f".include {point.netlist}",
        "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}",
        "Vbus vddq bus_top 0", f"Rbus bus_top pad {R_BUS:g}",
        f"Xmain pad vdd {driver.code_pins(code)} 0 drv_main", "Xpad pad vddq 0 pad_esd",
        # every operating point of the driver's code table fell back to gmin stepping
        ".options noopiter", ".op", ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata swing.dat v(pad) v(vddq)", ".endc", ".end", ""])


def swing_at_code(point, code):
    """DC swing of drv_main at one applied code into the bus termination."""
    done = spice.run([spice.Job("swing", swing_deck(point, code), ("swing.dat",))], point.folder)
    _, levels = blocks.read_point(done["swing"][1] / "swing.dat")
    return levels["v(vddq)"] - levels["v(pad)"]


def carried_calibration(parameters, code):
    """Stands in for blocks.calibration_table at a drift point. The swing code
    stays the corner's, since a retrack moves only vref and delay codes, so
    the calibration searches are not rerun: the replica table is the
    corner's, and only the swing at that code is simulated at the point."""
    corner_cal = parameters["calibration"]

    def table(point):
        swings = np.full(lanemodel.HALF_CODES, np.nan)
        swings[code] = swing_at_code(point, code)
        return (code, swings, np.asarray(corner_cal["zq"], dtype=float), float(corner_cal["rcal"]),
                float(corner_cal["tap"]), float(corner_cal["offset"]),
                f"carried from {parameters['corner']}; swing at code {code} from one operating point here")
    return table


def scaled_strobe(corner_strobe, point_strobe):
    """The corner's full delay table scaled to the point: the delay range by
    the ratio measured at the top code, the odd clock's skew moved by the
    change measured at the codes of STROBE_CODES, linear in code between."""
    top = max(STROBE_CODES)
    tdly_corner = np.asarray(corner_strobe["tdly"], dtype=float)
    tdly_point = np.asarray(point_strobe["tdly"], dtype=float)
    scale = tdly_point[top] / tdly_corner[top]
    skew_corner = np.asarray(corner_strobe["odd_skew"], dtype=float)
    change = np.asarray(point_strobe["odd_skew"], dtype=float) - skew_corner
    codes = np.arange(lanemodel.DELAY_CODES)
    measured = sorted(STROBE_CODES)
    out = dict(point_strobe)
    out["tdly"] = [round(float(value), 15) for value in tdly_corner * scale]
    out["odd_skew"] = [round(float(value), 15) for value in skew_corner + np.interp(codes, measured, change[measured])]
    out["table"] = (f"the corner's table scaled by {scale:.5f} (code {top} measured here), odd skew moved by "
                    f"the change at codes {', '.join(str(code) for code in measured)}")
    return out


def characterise_point(corner, parameters, vdd, temp, folder):
    """Block parameters at one drift point; the slicer offsets, noise and
    calibration are the corner's (the offset search reads the corner's
    header from the environment), so neither slicer run is repeated here."""
    point = point_corner(corner, vdd, temp, folder)
    code = int(parameters["calibration"]["responses_code"])
    found, _ = blocks.characterise(point, swing_code=code, strobe_codes=STROBE_CODES, offsets=False,
                                   calibration=carried_calibration(parameters, code), noise=False)
    found["strobe"] = scaled_strobe(parameters["strobe"], found["strobe"])
    found["slicer"] = dict(parameters["slicer"])
    found["slicer"]["offset_source"] = (f"carried from the {parameters['corner']} characterisation: "
                                        + parameters["slicer"].get("offset_source", ""))
    found["calibration"] = dict(parameters["calibration"])
    found["corner"] = corner.name
    found["point"] = {"vdd": vdd, "vddq": vdd, "temp": temp, "swing_code": code, "strobe_codes": list(STROBE_CODES)}
    found["about"] = (f"lane model parameters at {corner.name} process, {vdd:g} V, {temp:g} C (drift point), from "
                      f"transistor runs of the blocks by benches/drift.py under the model bench; slicer and "
                      f"calibration sections carried from the corner")
    return lanemodel.write_parameters(found, folder / "lane_model.json")


def characterise_points(corner, parameters, folder):
    """Every point on the stepped supply, side by side; returns [(temp, path)]."""
    wanted = [(v, t) for v, t in drift.drift_points(corner.vdd, corner.temp)[1:]]
    tasks = {point_name(vdd, temp): (lambda vdd=vdd, temp=temp: characterise_point(
                 corner, parameters, vdd, temp, folder / point_name(vdd, temp)))
             for vdd, temp in wanted}
    try:
        results = blocks.side_by_side(tasks, min(POINT_JOBS, blocks.idle_cores()))
    except spice.BenchFailure as error:
        raise spice.BenchFailure(f"drift point {error}") from error
    return [(temp, results[point_name(vdd, temp)]) for vdd, temp in wanted]


# -----------------------------------------------------------------------------
# the logic on the model
# -----------------------------------------------------------------------------
def run_logic(corner, parameters_path, parameters, points, folder):
    """One cocotb run: training at the corner, the supply step and the ramp.
    Returns the codes file and the raw trace."""
    import runner
    work = folder / "drift"
    work.mkdir(parents=True, exist_ok=True)
    plan = {"corner": str(parameters_path), "corner_name": corner.name, "corner_temp": corner.temp,
            "corner_vdd": corner.vdd, "stepped_vdd": drift.stepped_supply(corner.vdd),
            "points": [{"temp": temp, "path": str(path)} for temp, path in points],
            "offsets": [float(value) for value in parameters["slicer"]["offsets"]],
            "ramp": drift.ramp(corner.temp, STEP_C), "retrack_period": RETRACK_PERIOD,
            "hold_retracks": HOLD_RETRACKS, "seed": SEED, "word_limit": WORD_LIMIT,
            "trace": str(work / "raw_trace.json"), "codes": str(work / "codes.json")}
    for key in ("trace", "codes"):
        Path(plan[key]).unlink(missing_ok=True)
    (work / "plan.json").write_text(json.dumps(plan, indent=1))
    env = runner.environment(work / "unused.txt", Path(parameters_path).resolve(), DRIFT_PLAN=work / "plan.json")
    try:
        xml = runner.simulate(work, ["drift_byte"], env, module="drift_case")
    except runner.RunFailure as error:
        raise spice.BenchFailure(f"the drift run failed: {error}") from error
    if not runner.xunit_verdicts(xml).get("drift_byte"):
        raise spice.BenchFailure(f"the drift run failed; see {work / 'drift_case.log'}")
    for key in ("trace", "codes"):
        if not Path(plan[key]).is_file():
            raise spice.BenchFailure(f"the drift run wrote no {plan[key]}")
    return json.loads(Path(plan["codes"]).read_text()), json.loads(Path(plan["trace"]).read_text()), plan


# -----------------------------------------------------------------------------
# eyes
# -----------------------------------------------------------------------------
def slicer_eyes(parameters, delay, vrefs, offsets):
    """Statistical eyes of the lane's even and odd slicer at their own
    sampling instants and thresholds."""
    model = lanemodel.LaneModel(parameters)
    instant = model.sampling_instant(delay)
    eyes = []
    for name, code, offset, skew in (("even", vrefs[0], offsets[0], 0.0),
                                     ("odd", vrefs[1], offsets[1], model.odd_skew[delay])):
        eye = stateye.statistical_eye(model, instant + skew, model.vref(code) + offset)
        eyes.append({"slicer": name, "width_ui": round(eye.width_ui, 6), "height_mv": round(eye.height * 1e3, 4),
                     "threshold_mv": round((model.vref(code) + offset) * 1e3, 3), "vref_code": int(code),
                     "instant_ps": round((instant + skew) * 1e12, 3)})
    return eyes


def eyes_of(trace, stepped, offsets):
    """Eyes of every checkpoint on the stepped supply, up to EYE_JOBS
    processes side by side on idle cores. Checkpoints at the same temperature with the same codes share
    one evaluation. The trained point's eyes are the model bench's own
    (model_eye_width_ui and model_eye_height_mv), so they are not repeated."""
    checkpoints = [point for point in trace["checkpoints"] if point["kind"] != "trained"]
    futures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(EYE_JOBS, blocks.idle_cores())) as pool:
        for point in checkpoints:
            delay, vrefs = int(point["delay_code"]), [int(code) for code in point["vref_codes"]]
            key = (round(point["temp"], 6), delay, tuple(vrefs))
            if key not in futures:
                futures[key] = pool.submit(slicer_eyes, drift.at_temperature(stepped, point["temp"]),
                                           delay, vrefs, offsets)
            point["eyes"] = key
        for point in checkpoints:
            point["eyes"] = futures[point["eyes"]].result()
    return len(futures)


# -----------------------------------------------------------------------------
# the case
# -----------------------------------------------------------------------------
def run(corner, parameters, folder):
    """Training, supply step and temperature ramp at the corner.

    Returns (codes, figures, trace path): codes as the model bench's
    train_codes gives them, figures an ordered table of name and number."""
    folder = Path(folder)
    cpu, python = {}, time.process_time()
    started = blocks.child_cpu()
    corner_path = lanemodel.write_parameters(parameters, folder / "drift_corner_model.json")
    loaded = characterise_points(corner, parameters, folder / "drift_points")
    cpu["drift points"] = blocks.child_cpu() - started
    stepped = [(temp, json.loads(Path(path).read_text())) for temp, path in loaded]
    for temp, found in stepped:
        lanemodel.LaneModel(found)

    started = blocks.child_cpu()
    found, trace, plan = run_logic(corner, corner_path, parameters, loaded, folder)
    cpu["training and drift logic"] = blocks.child_cpu() - started
    codes = {"swing_code": int(found["swing_code"]), "vref_codes": [int(code) for code in found["vref_codes"]],
             "delay_code": int(found["delay_code"]), "status": f"the logic on the model, status {found['status']}",
             "locked": bool(found["locked"]), "stop_step": stop_step(found["status"])}

    started = blocks.child_cpu()
    offsets = plan["offsets"]
    evaluated = eyes_of(trace, stepped, offsets)
    cpu["checkpoint eyes"] = blocks.child_cpu() - started
    trace.update({"about": (f"drift case at {corner.name}: the logic trained from reset on the corner's model, "
                            f"then the supply stepped and the temperature ramped with retracks (benches/drift.py "
                            f"under the model bench); eyes are statistical estimates at 1e-12"),
                  "noise_mv": stateye.NOISE_MV, "jitter_ps": stateye.JITTER_PS, "ber": stateye.BER,
                  "points": [{"temp": temp, "vdd": drift.stepped_supply(corner.vdd), "path": str(path)}
                             for temp, path in loaded],
                  "corner_point": {"temp": corner.temp, "vdd": corner.vdd, "path": str(corner_path)},
                  "strobe_codes": list(STROBE_CODES), "step_c": STEP_C})
    drift.check_trace(trace)
    trace_path = folder / "drift_trace.json"
    trace_path.write_text(json.dumps(trace, indent=0))

    # An incomplete or unlocked ramp prints no drift eye, so its rows fail as
    # not measured rather than on a stand-in value.
    figures = OrderedDict()
    ramped = trace["finished"] and not trace["lost"] and codes["locked"]
    retracks = [point for point in trace["checkpoints"] if point["kind"] == "retrack"]
    if ramped and retracks:
        (width, at_width), (height, at_height) = drift.worst_eye(trace["checkpoints"])
        figures["drift_eye_width_ui"] = round(width, 4)
        figures["drift_eye_height_mv"] = round(height, 2)
        retrain = drift.retrain_time(trace["checkpoints"], trace["step_time"])
        if retrain is not None:
            figures["retrain_us"] = round(retrain, 3)
        else:
            log("no retrack after the supply step restored the eye: retrain_us is not printed")
    else:
        log(f"the drift case ended after {len(retracks)} retracks (locked {int(codes['locked'])}, lost "
            f"{int(trace['lost'])}, finished {int(trace['finished'])}): no drift eye is printed")
    figures["drift_noise_mv_assumed"] = stateye.NOISE_MV
    figures["drift_jitter_ps_assumed"] = stateye.JITTER_PS
    figures["drift_checkpoints"] = len(retracks)
    figures["drift_eye_evaluations"] = evaluated
    figures["drift_completed"] = int(ramped)
    if ramped and retracks:
        figures["drift_worst_width_temp_c"] = round(trace["checkpoints"][at_width]["temp"], 2)
        figures["drift_worst_height_temp_c"] = round(trace["checkpoints"][at_height]["temp"], 2)
    for point in trace["checkpoints"]:
        if point["kind"] == "step":
            figures["drift_step_eye_width_ui"] = min(eye["width_ui"] for eye in point["eyes"])
            figures["drift_step_eye_height_mv"] = min(eye["height_mv"] for eye in point["eyes"])
    figures["drift_stepped_vdd"] = drift.stepped_supply(corner.vdd)
    if trace["step_time"] > 0:
        figures["drift_ramp_model_us"] = round(trace["checkpoints"][-1]["time"] - trace["step_time"], 3)
    figures["drift_cpu_s"] = round(sum(cpu.values()) + time.process_time() - python, 1)
    cpu["drift Python"] = time.process_time() - python
    log("drift CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items()))
    log(f"drift eyes are model estimates at 1e-12 with {stateye.NOISE_MV:g} mV rms noise and "
        f"{stateye.JITTER_PS:g} ps rms jitter assumed; trace in {trace_path}")
    return codes, figures, trace_path


# -----------------------------------------------------------------------------
# check of the reduced point against a full characterisation
# -----------------------------------------------------------------------------
def check_point(corner, parameters, temp, folder, delay, vrefs):
    """Parameters of the stepped supply at temp from the drift case's reduced
    runs and from blocks.characterise with every one of its own runs (the
    calibration searches and the model bench's strobe codes), their
    differences, and the eyes of both at the given codes."""
    vdd = drift.stepped_supply(corner.vdd)
    code = int(parameters["calibration"]["responses_code"])
    small = json.loads(characterise_point(corner, parameters, vdd, temp, folder / "reduced").read_text())
    whole, _ = blocks.characterise(point_corner(corner, vdd, temp, folder / "full"), swing_code=code, offsets=False,
                                   noise=False)
    whole["slicer"] = small["slicer"]
    figures = OrderedDict()
    figures["check_temp_c"] = temp
    figures["check_vdd"] = vdd
    figures["check_t0_ps"] = 1e12 * (small["strobe"]["t0"] - whole["strobe"]["t0"])
    figures["check_tdly_max_ps"] = 1e12 * float(np.max(np.abs(np.subtract(small["strobe"]["tdly"],
                                                                            whole["strobe"]["tdly"]))))
    figures["check_odd_skew_max_ps"] = 1e12 * float(np.max(np.abs(np.subtract(small["strobe"]["odd_skew"],
                                                                                whole["strobe"]["odd_skew"]))))
    figures["check_swing_mv"] = 1e3 * (small["data"]["swing"] - whole["data"]["swing"])
    offsets = [float(value) for value in parameters["slicer"]["offsets"]]
    for name, values in (("reduced", small), ("full", whole)):
        eyes = slicer_eyes(values, delay, vrefs, offsets)
        figures[f"check_{name}_width_ui"] = min(eye["width_ui"] for eye in eyes)
        figures[f"check_{name}_height_mv"] = min(eye["height_mv"] for eye in eyes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="drift point check against a full characterisation")
    parser.add_argument("--check", required=True, type=Path, help="the corner's lane model parameters (JSON)")
    parser.add_argument("--temp", required=True, type=float, help="temperature of the stepped-supply point")
    parser.add_argument("--delay", required=True, type=int, help="delay code of the eyes")
    parser.add_argument("--vref", required=True, type=int, nargs=2, help="even and odd vref codes of the eyes")
    options = parser.parse_args(argv)
    corner = spice.corner_from_environment()
    parameters = json.loads(options.check.read_text())
    started = time.time()
    figures = check_point(corner, parameters, options.temp, corner.folder / "drift_check",
                          options.delay, options.vref)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    log(f"CPU s {blocks.child_cpu() + time.process_time():.1f}, wall s {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchFailure, lanemodel.ModelError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
