#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py            Logic bench around the lane model, and the reset test
# -----------------------------------------------------------------------------
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))
sys.path.insert(0, str(ROOT / "model"))

import results  # noqa: E402
import runner   # noqa: E402
from aldep.lanemodel import LaneModel  # noqa: E402
from plan import CASES, GROUPS, TESTS, PARAMS, SS_PARAMS, NOISE_PARAMS  # noqa: E402


def summary(verdicts, figures, xunit):
    """Failed-case count, lanes checked and one printed line per case.

    A case with no verdict, or whose cocotb test failed without giving it
    one, is a miss. A case is also a miss when its test is missing from the
    xUnit results.
    """
    lines, failures = [], 0
    for test, names in TESTS.items():
        for name in names:
            passed, detail = verdicts.get(name, (False, "no result"))
            if test not in xunit:
                passed, detail = False, f"test {test} did not run"
            elif name not in verdicts:
                detail = f"no result from test {test}"
            failures += not passed
            lines.append(f"case {name}: {'pass' if passed else 'miss'}{', ' + detail if detail else ''}")
    unknown = sorted(set(verdicts) - set(CASES))
    if unknown:
        raise ValueError(f"results name cases the bench does not have: {unknown}")
    return failures, figures.get("lanes_checked", 0), lines


def reset_outputs(folder):
    """Unknown output bits of both tops after reset, from the RTL's reset test.

    Its runner builds under the folder given here, so the bench keeps to its
    own work folder.
    """
    import logic_sim
    import reset
    folder.mkdir(parents=True, exist_ok=True)
    logic_sim.BUILD = reset.BUILD = folder

    # The reset runner and its simulator print to the process's own output;
    # that goes to a log, so only this bench's figures reach stdout.
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(folder / "reset.log", "w") as log:
            os.dup2(log.fileno(), 1)
            try:
                unknown, failed = reset.run_reset()
            finally:
                sys.stdout.flush()
                os.dup2(saved, 1)
    except logic_sim.LogicSimError as error:
        raise runner.RunFailure(f"the reset test cannot run: {error}; see {folder / 'reset.log'}") from error
    finally:
        os.close(saved)
    if failed and not unknown:
        raise runner.RunFailure(f"the reset test failed {failed} tops without counting an unknown output")
    return unknown


def check_groups(groups, tests):
    """The groups must hold every test once and nothing else."""
    named = [test for group in groups for test in group]
    if sorted(named) != sorted(tests) or len(set(named)) != len(named):
        raise ValueError(f"the groups {groups} do not hold each of the tests {sorted(tests)} once")


def run_groups(work, groups, params, ss_params):
    """Run each group of tests in its own folder and simulator process, side
    by side. Returns the joined xUnit verdicts and the joined results text."""
    check_groups(groups, TESTS)

    def one(index):
        folder = work / f"cases{index}"
        path = folder / "cases.txt"
        folder.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        xml = runner.simulate(folder, groups[index], runner.environment(path, params, ss_params))
        text = path.read_text() if path.is_file() else ""
        return runner.xunit_verdicts(xml), text

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        done = list(pool.map(one, range(len(groups))))
    xunit, text = {}, ""
    for verdicts, part in done:
        xunit.update(verdicts)
        text += part
    return xunit, text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()

    for path in (PARAMS, SS_PARAMS, NOISE_PARAMS):
        LaneModel.load(ROOT / path)
    xunit, text = run_groups(work, GROUPS, ROOT / PARAMS, ROOT / SS_PARAMS)
    verdicts, figures = results.parse(text)
    failures, lanes, lines = summary(verdicts, figures, xunit)

    unknown = reset_outputs(work / "reset")

    print(f"failures = {failures}")
    print(f"lanes_checked = {lanes}")
    print(f"unknown_outputs = {unknown}")
    for line in lines:
        print(line)
    children = os.times().children_user + os.times().children_system
    print(f"cpu_s = {time.process_time() - start + children:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunFailure, ValueError, FileNotFoundError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
