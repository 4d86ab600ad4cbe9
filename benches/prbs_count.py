#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# prbs_count.py       Error counts of received bits by the RTL checker
# -----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from aldep.prbs import bit_array  # noqa: E402

SOURCES = [ROOT / "rtl" / "prbs_check.sv", ROOT / "benches" / "prbs_count_tb.sv"]
FIGURES = ("bytes_read", "bytes_counted", "count_even", "count_odd")
SATURATED = 0xFFFF


class CountFailure(RuntimeError):
    pass


def byte_lines(serial):
    """Serial bits as bytes, q0 (the earliest) in bit 0, two hex digits a line."""
    serial = bit_array(serial, "received bits")
    if serial.size == 0 or serial.size % 8:
        raise CountFailure(f"{serial.size} received bits are not whole bytes")
    values = serial.reshape(-1, 8).astype(int) @ (1 << np.arange(8))
    return "".join(f"{int(value):02x}\n" for value in values)


def read_figures(text):
    """The bench's four figures; anything missing or doubled fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise CountFailure(f"the checker bench printed {match[1]} twice")
            found[match[1]] = int(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CountFailure(f"the checker bench printed no {', '.join(missing)}")
    return found


def rtl_counts(serial, prbs15, first_byte, work):
    """Error counts (even, odd) of prbs_check over the received serial bits,
    counting every byte from first_byte on, and the bits counted per slicer."""
    serial = bit_array(serial, "received bits")
    bytes_total = serial.size // 8
    if not 0 <= first_byte < bytes_total:
        raise CountFailure(f"byte {first_byte} is not among the {bytes_total} received")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CountFailure(f"{tool} is not installed; the count cannot be made")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bytes.hex").write_text(byte_lines(serial))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(work / "prbs_count.vvp"), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise CountFailure(f"iverilog failed: {build.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(work / "prbs_count.vvp"), f"+bytes={work / 'bytes.hex'}",
                           f"+first={int(first_byte)}", f"+prbs15={int(bool(prbs15))}"],
                          capture_output=True, text=True)
    (work / "prbs_count.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CountFailure(f"the checker bench failed (exit {done.returncode}); see {work / 'prbs_count.log'}")
    found = read_figures(done.stdout)
    if found["bytes_read"] != bytes_total or found["bytes_counted"] != bytes_total - first_byte:
        raise CountFailure(f"the checker bench read {found['bytes_read']} bytes and counted "
                           f"{found['bytes_counted']}, not {bytes_total} and {bytes_total - first_byte}")
    if SATURATED in (found["count_even"], found["count_odd"]):
        raise CountFailure("a count saturated")
    return found["count_even"], found["count_odd"], 4 * found["bytes_counted"]
