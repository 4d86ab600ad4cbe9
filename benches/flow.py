#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py             Stock-flow bench of the logic's two tops
# -----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from aldep import spice  # noqa: E402

TOPS    = {"dev_top": "dev", "ctl_top": "ctl"}
CORNERS = ("slow", "fast")
THREADS = 4

# stock-flow step logs by their number's first digits
STAGES = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"),
          ("global_route", "5_1_"), ("detail_route", "5_2_"), ("finish", ("5_3_", "6_")))

STA_FIGURES = ("corner", "setup_slack_ps", "hold_slack_ps", "unconstrained_endpoints",
               "cells", "antenna_violations")
FIGURE_LINE = re.compile(r"^figure (\w+) = (\S+)$")
AREA_LINE   = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$")
STEP_LINE   = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                         r"CPU time: user ([0-9.]+) sys ([0-9.]+) \(\d+%\)\. Peak memory: (\d+)KB\.$")
ITERATION   = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.$")
VIOLATIONS  = re.compile(r"^(?:\[INFO DRT-\d+\])?\s*Number of violations = (\d+)\.$")


class FlowError(Exception):
    """A flow step, report or line that the bench cannot take."""


# -----------------------------------------------------------------------------
# reports
# -----------------------------------------------------------------------------
def parse_sta(text, source):
    """Figures of one corner's STA log, and the design's area and utilisation.

    Every `figure` line must parse, every expected figure must be there once,
    and a slack of none (no timed path) is refused.
    """
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unparsed figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{source}: figure {name} printed twice")
        if name != "corner" and not re.fullmatch(spice.NUMBER, value):
            raise FlowError(f"{source}: figure {name} is {value!r}, not a number")
        figures[name] = value if name == "corner" else float(value)
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source}: no figure {', '.join(missing)}")

    areas = [AREA_LINE.match(line.strip()) for line in text.splitlines()
             if line.startswith("Design area")]
    if len(areas) != 1 or not areas[0]:
        raise FlowError(f"{source}: no single parsed design area line")
    figures["area_um2"] = float(areas[0].group(1))
    figures["utilisation_pct"] = float(areas[0].group(2))
    return figures


def parse_drc(text, source):
    """Violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line and not line.startswith((" ", "\t")):
            raise FlowError(f"{source}: unparsed line: {line!r}")
    return count


def parse_step(text, source):
    """Wall minutes, CPU minutes and peak memory in GiB of one stock-flow step
    log, from the closing line that the flow writes after the step."""
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise FlowError(f"{source}: {len(lines)} closing time lines, not one")
    match = STEP_LINE.match(lines[0].strip())
    if not match:
        raise FlowError(f"{source}: unparsed line: {lines[0]!r}")
    hours, minutes, seconds, user, system, peak_kb = match.groups()
    return {
        "wall_minutes": int(hours or 0) * 60 + int(minutes) + float(seconds) / 60,
        "cpu_minutes":  (float(user) + float(system)) / 60,
        "peak_gib":     int(peak_kb) / 1024**2,
    }


def parse_route_iterations(text, source):
    """Violations left after each detailed-routing iteration, in order."""
    counts, open_iteration = [], None
    for line in text.splitlines():
        if match := ITERATION.match(line.strip()):
            if open_iteration is not None:
                raise FlowError(f"{source}: iteration {open_iteration} ended without a violation count")
            open_iteration = int(match.group(1))
        elif "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise FlowError(f"{source}: unparsed line: {line!r}")
            if open_iteration is not None:
                counts.append(int(match.group(1)))
                open_iteration = None
    if open_iteration is not None:
        raise FlowError(f"{source}: iteration {open_iteration} ended without a violation count")
    if not counts:
        raise FlowError(f"{source}: no detailed-routing iteration")
    return counts


def stage_figures(logs):
    """Wall and CPU minutes and peak memory of each stage, summed over its
    step logs; every stage must have at least one log."""
    steps = sorted(logs.glob("[1-6]_*.log"))
    if not steps:
        raise FlowError(f"no step logs in {logs}")
    out = {}
    for stage, prefixes in STAGES:
        chosen = [path for path in steps if path.name.startswith(prefixes) and ".tmp." not in path.name]
        if not chosen:
            raise FlowError(f"no step log of the {stage} stage in {logs}")
        parts = [parse_step(read(path), path) for path in chosen]
        out[f"{stage}_minutes"] = sum(part["wall_minutes"] for part in parts)
        out[f"{stage}_cpu_minutes"] = sum(part["cpu_minutes"] for part in parts)
        out[f"{stage}_peak_gib"] = max(part["peak_gib"] for part in parts)
    return out


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def top_figures(work, top):
    """Worst figures of one top over the corners, and each corner's slack."""
    results = work / "results/asap7" / top / "base"
    reports = work / "reports/asap7" / top / "base"

    corners = {}
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        figures = parse_sta(read(log), log)
        if figures["corner"] != corner:
            raise FlowError(f"{log}: reports corner {figures['corner']}, not {corner}")
        corners[corner] = figures
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"missing final database {results / '6_final.odb'}")
    drc = parse_drc(read(reports / "5_route_drc.rpt"), reports / "5_route_drc.rpt")

    logs = work / "logs/asap7" / top / "base"
    iterations = parse_route_iterations(read(logs / "5_2_route.log"), logs / "5_2_route.log")

    slow = corners["slow"]
    out = {
        "violations":              drc + max(c["antenna_violations"] for c in corners.values()),
        "drc_violations":          drc,
        "setup_slack_ps":          worst(c["setup_slack_ps"] for c in corners.values()),
        "hold_slack_ps":           worst(c["hold_slack_ps"] for c in corners.values()),
        "unconstrained_endpoints": max(c["unconstrained_endpoints"] for c in corners.values()),
        "cells":                   slow["cells"],
        "area_um2":                slow["area_um2"],
        "utilisation_pct":         slow["utilisation_pct"],
    }
    for corner, figures in corners.items():
        out[f"setup_slack_{corner}_ps"] = figures["setup_slack_ps"]
        out[f"hold_slack_{corner}_ps"] = figures["hold_slack_ps"]
    out["route_iterations"] = len(iterations)
    for index, count in enumerate(iterations):
        out[f"route_iteration{index}_violations"] = count
    out.update(stage_figures(logs))
    return out


def worst(values):
    """Least of the slacks; an empty set is an error, never a pass."""
    values = list(values)
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def combine(per_top):
    """Worst violations, slacks and unconstrained endpoints over the tops."""
    if not per_top:
        raise FlowError("no top ran")
    return {
        "violations":              max(f["violations"] for f in per_top.values()),
        "setup_slack_ps":          worst(f["setup_slack_ps"] for f in per_top.values()),
        "hold_slack_ps":           worst(f["hold_slack_ps"] for f in per_top.values()),
        "unconstrained_endpoints": max(f["unconstrained_endpoints"] for f in per_top.values()),
    }


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def run_top(work, top, threads):
    """One top's flow and STA; CPU minutes are those of the script and every
    process under it, and the peak memory is the largest of those processes'
    resident sets."""
    folder = work / top
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["sh", str(ROOT / "flow/flow.sh"), top, str(folder), str(threads)],
                                   cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = (time.monotonic() - start) / 60
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    if process.returncode != 0:
        tail = (folder / "run.log").read_text(errors="replace").strip().splitlines()[-3:]
        raise FlowError(f"{top}: flow script ended with {process.returncode}: {' / '.join(tail)}")
    figures = top_figures(folder, top)
    figures["threads"] = threads
    figures["cpu_minutes"] = cpu
    figures["wall_minutes"] = wall
    figures["peak_memory_gib"] = usage.ru_maxrss / 1024**2
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="the logic's tops through the stock flow")
    parser.add_argument("tops", nargs="*", help="dev_top, ctl_top (default both, side by side)")
    parser.add_argument("--threads", type=int, default=THREADS, help="threads a top")
    options = parser.parse_args(argv)
    options.tops = options.tops or list(TOPS)
    unknown = [top for top in options.tops if top not in TOPS]
    if unknown:
        raise FlowError(f"unknown top {', '.join(unknown)}")
    if options.threads < 1:
        raise FlowError(f"threads must be 1 or more, not {options.threads}")
    return options


def main(argv):
    options = arguments(argv)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set (the stock flow's flow/ folder)")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=len(options.tops)) as pool:
        futures = {top: pool.submit(run_top, work, top, options.threads) for top in options.tops}
    per_top = {top: future.result() for top, future in futures.items()}

    for name, value in combine(per_top).items():
        print(f"{name} = {value:g}")
    for top, figures in per_top.items():
        for name, value in figures.items():
            print(f"{TOPS[top]}_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
