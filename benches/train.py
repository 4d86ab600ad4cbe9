#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# train.py            Codes the real logic trains on a lane model
# -----------------------------------------------------------------------------
"""Run dev_top and ctl_top under cocotb around the lane model given by
--params, through the whole training sequence from reset, and write the
swing, vref and delay codes with the final STATUS to --out as JSON.

Exit status: 0 when the byte locked, 1 when the logic or the simulator
could not run, 3 when the sequence ran but did not lock (the JSON still
holds its STATUS)."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))
sys.path.insert(0, str(ROOT / "model"))

import runner  # noqa: E402
from aldep.lanemodel import LaneModel  # noqa: E402


WORD_NS = 1.25                    # one tx_clk800 word of every lane


def step_lengths(timeline):
    """Words of each training step and of the first retrack burst.

    timeline holds [word, step, active] at every change of the sequencer's
    step or active flag. Step k lasts from its first word to the next step's
    first word (step 5 to the fall of active, when user words start), and
    the burst from active's next rise in step 6 to its fall.
    """
    rows = [list(map(int, row)) for row in timeline]
    if any(len(row) != 3 for row in timeline) or not rows:
        raise ValueError(f"a timeline of [word, step, active] rows was expected, not {timeline!r}")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ValueError("the timeline's words go backwards")
    starts = {}
    for word, step, active in rows:
        if active and 1 <= step <= 5:
            starts.setdefault(step, word)
    lock = next((word for word, step, active in rows if step == 6 and not active), None)
    missing = [step for step in range(1, 6) if step not in starts]
    if missing or lock is None:
        raise ValueError(f"the timeline has no step {missing or 6}")
    ends = [starts[step + 1] for step in range(1, 5)] + [lock]
    lengths = [(f"step{step}", ends[step - 1] - starts[step]) for step in range(1, 6)]
    lengths.append(("training", lock - starts[1]))
    rises = [i for i, row in enumerate(rows) if row[1] == 6 and row[2] == 1 and row[0] > lock]
    if not rises:
        raise ValueError("the timeline has no retrack burst after the lock")
    first = rises[0]
    fall = next((row[0] for row in rows[first + 1:] if row[2] == 0), None)
    if fall is None:
        raise ValueError("the retrack burst did not end")
    lengths.append(("burst", fall - rows[first][0]))
    return lengths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, type=Path, help="lane model parameter file (JSON)")
    parser.add_argument("--out", required=True, type=Path, help="codes file to write (JSON)")
    parser.add_argument("--work", required=True, type=Path, help="folder for the build and the run")
    parser.add_argument("--lanes", type=int, default=1, help="lanes whose codes are written (1 to 8)")
    parser.add_argument("--offsets", type=float, nargs=2, default=(0.0, 0.0), metavar=("EVEN", "ODD"),
                        help="input offsets (V) of every lane's even and odd slicer")
    parser.add_argument("--timeline", action="store_true",
                        help="also run one retrack burst and print each step's length")
    args = parser.parse_args(argv)

    if not args.params.is_file():
        raise runner.RunFailure(f"no parameter file {args.params}")
    LaneModel.load(args.params)
    if not 1 <= args.lanes <= 8:
        raise runner.RunFailure(f"--lanes {args.lanes} is not 1 to 8")
    out = args.out.resolve()
    out.unlink(missing_ok=True)
    env = runner.environment(args.work.resolve() / "unused.txt", args.params.resolve(),
                             TRAIN_OUT=out, TRAIN_LANES=args.lanes,
                             TRAIN_OFFSETS=" ".join(f"{value!r}" for value in args.offsets),
                             **({"TRAIN_TIMELINE": 1} if args.timeline else {}))
    xml = runner.simulate(args.work, ["train_byte"], env, module="train_case")
    if not runner.xunit_verdicts(xml).get("train_byte") or not out.is_file():
        raise runner.RunFailure(f"the training run failed; see {args.work / 'train_case.log'}")
    codes = json.loads(out.read_text())
    print(f"swing_code = {codes['swing_code']}")
    print(f"vref_code_even = {codes['vref_codes'][0]}")
    print(f"vref_code_odd = {codes['vref_codes'][1]}")
    print(f"delay_code = {codes['delay_code']}")
    print(f"status = {codes['status']}")
    if args.timeline:
        for name, words in step_lengths(codes["timeline"]):
            print(f"{name}_words = {words}")
            print(f"{name}_us = {words * WORD_NS / 1000:.2f}")
    return 0 if codes["locked"] else 3


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.RunFailure, OSError, ValueError, KeyError) as error:
        print(f"train.py: {error}", file=sys.stderr)
        sys.exit(1)
