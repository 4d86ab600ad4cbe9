#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset.py           Reset test of both tops, printing unknown outputs
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_sim import BUILD, ROOT, LogicSimError, run  # noqa: E402

TOPS = ("dev_top", "ctl_top")


def run_reset(tops=TOPS, sources=None):
    """Run the reset test on each top and return (unknown output bits, failed
    tops). A top whose run leaves no result raises LogicSimError."""
    sources = sources or {}
    unknown, failures = 0, 0
    for top in tops:
        header = Path(sources.get(top, ROOT / "rtl" / f"{top}.sv"))
        extra = [header] if top in sources else []
        name = f"reset_{top}"
        result_file = BUILD / name / "reset_result.json"
        tests, failed = run(
            top, "test_reset", name=name, extra_sources=extra,
            extra_env={"RESET_TOP": top, "RESET_HEADER": str(header)},
        )
        if not result_file.is_file():
            raise LogicSimError(f"{top}: the reset test wrote no result")
        result = json.loads(result_file.read_text())
        print(f"{top}: {result['outputs']} outputs read, {result['unknown_outputs']} unknown bits")
        unknown += int(result["unknown_outputs"])
        failures += failed
    return unknown, failures


def main():
    try:
        unknown, failures = run_reset()
    except LogicSimError as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 2
    print(f"unknown_outputs = {unknown}")
    return 0 if unknown == 0 and failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
