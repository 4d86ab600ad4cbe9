#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# scan.py             Full scan of one corner through the logic
# -----------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))
sys.path.insert(0, str(ROOT / "model"))

import runner  # noqa: E402
from aldep.lanemodel import LaneModel  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main():
    parser = argparse.ArgumentParser(description="vref against delay scan of a trained byte on the lane model")
    parser.add_argument("--corner", choices=CORNERS, required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder of the run; scan.json is written there")
    parser.add_argument("--window", type=int, default=100, help="ctl cycles a point counts, about one word each")
    parser.add_argument("--delay-step", type=int, default=2)
    parser.add_argument("--vref-step", type=int, default=1)
    args = parser.parse_args()

    params = ROOT / f"tests/cases/lane_model_{args.corner}.json"
    LaneModel.load(params)
    work = args.out.resolve()
    work.mkdir(parents=True, exist_ok=True)
    result = work / "scan.json"
    result.unlink(missing_ok=True)

    start, clock = time.process_time(), time.time()
    xml = runner.simulate(work, ["run_scan"], runner.environment(
        work / "cases.txt", params, SCAN_OUT=result, SCAN_WINDOW=args.window,
        SCAN_DELAY_STEP=args.delay_step, SCAN_VREF_STEP=args.vref_step), module="scan_cases")
    passed = runner.xunit_verdicts(xml).get("run_scan", False)
    children = os.times().children_user + os.times().children_system
    print(f"corner = {args.corner}")
    print(f"cpu_s = {time.process_time() - start + children:.1f}")
    print(f"wall_s = {time.time() - clock:.1f}")
    if not passed or not result.is_file():
        raise runner.RunFailure(f"the scan did not finish; see {work / 'scan_cases.log'}")
    print(f"scan = {result}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunFailure, ValueError, FileNotFoundError) as error:
        print(f"scan cannot run: {error}", file=sys.stderr)
        sys.exit(1)
