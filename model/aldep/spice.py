# -----------------------------------------------------------------------------
# spice.py            ngspice runs and corner settings of every bench
# -----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class BenchFailure(RuntimeError):
    pass


# A run can abort with exit code 0, and a failed .meas keeps its old value,
# so the log is read as well as the exit code.
BAD_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                      r"no such command|Unable to open")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_measures(text, names, error=BenchFailure):
    """Values of lines 'name = number' of a log, in the order asked."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise error(f"no result for {', '.join(missing[:4])}")
    result = [values[name.lower()] for name in names]
    if not all(math.isfinite(value) for value in result):
        raise error("a measure is not finite")
    return result


def bad_lines(text):
    """Lines of an ngspice log that void its run."""
    return [line for line in text.splitlines() if BAD_LINE.search(line)]


@dataclass
class Job:
    name: str
    deck: str
    results: tuple = ()
    may_fail: tuple = ()          # measure names whose failure the bench expects


def check_log(name, code, text, results, folder, may_fail=()):
    bad = [line for line in bad_lines(text)
           if not any(re.search(rf"\b{re.escape(measure)}\b", line, re.IGNORECASE) for measure in may_fail)]
    if code != 0 or bad:
        raise BenchFailure(f"ngspice failed in {name} (exit {code}): {bad[:3]}; see {folder / name}.log")
    for result in results:
        path = folder / result
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchFailure(f"{name} wrote no {result}; see {folder / name}.log")


def run(jobs, folder, parallel=1):
    """Run decks, at most `parallel` at a time, one ngspice thread each.

    Each job runs in folder/<name>/ and leaves <name>.sp and <name>.log there.
    Returns {name: (log text, folder of the run)}. Any error line, a non-zero
    exit or a missing result file raises BenchFailure.
    """
    folder = Path(folder)
    jobs = [job if isinstance(job, Job) else Job(*job) for job in jobs]
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise BenchFailure(f"two runs share a name in {names}")
    done = {}
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < max(1, parallel):
            job = waiting.pop(0)
            place = folder / job.name
            place.mkdir(parents=True, exist_ok=True)
            for result in job.results:
                (place / result).unlink(missing_ok=True)
            (place / f"{job.name}.sp").write_text(job.deck)
            log = open(place / f"{job.name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{job.name}.sp"], cwd=place,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((job, place, log, process))
        job, place, log, process = running.pop(0)
        code = process.wait()
        log.close()
        text = (place / f"{job.name}.log").read_text(errors="replace")
        try:
            check_log(job.name, code, text, job.results, place, job.may_fail)
        except BenchFailure:
            for _, _, other_log, other in running:
                other.kill()
                other.wait()
                other_log.close()
            raise
        done[job.name] = (text, place)
    return done


# -----------------------------------------------------------------------------
# corner
# -----------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddq: float
    temp: float
    params: dict


NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")

# Scale of the slicer's and the emphasis legs' wire loads, which their cells
# take as wire (drv passes wire_leg to its legs): 1 in the design, 2 in the
# doubled-wire study, where signoff sim ... --at wire=2 sets it.
WIRE_ENV = "SIGNOFF_WIRE"


def wire_factor(environ=None):
    """The wire-load scale of the slicers and emphasis legs (default 1)."""
    environ = os.environ if environ is None else environ
    text = environ.get(WIRE_ENV, "1")
    try:
        value = float(text)
    except ValueError as error:
        raise BenchFailure(f"garbled {WIRE_ENV}: {text!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise BenchFailure(f"{WIRE_ENV} must be a positive number, not {text!r}")
    return value


def wire_param(name="wire", environ=None):
    """The instance parameter that sets a slicer's or leg's wire-load scale
    (name wire) or drv's legs' (name wire_leg)."""
    return f"{name}={wire_factor(environ):g}"


def corner_from_environment(environ=None):
    """The corner that signoff runs a command bench at."""
    environ = os.environ if environ is None else environ
    missing = [name for name in NEEDED if not environ.get(name)]
    if missing:
        raise BenchFailure(f"missing environment {', '.join(missing)} (run under signoff)")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        vddq = float(environ.get("SIGNOFF_VDDQ", vdd))
        temp = float(environ.get("SIGNOFF_TEMP", "25"))
        params = {key[len("SIGNOFF_"):].lower(): float(environ[key])
                  for key in ("SIGNOFF_RFAC", "SIGNOFF_CFAC", "SIGNOFF_RCALFAC") if key in environ}
    except ValueError as error:
        raise BenchFailure(f"garbled corner setting: {error}") from error
    return Corner(environ.get("SIGNOFF_CORNER", "?"), Path(environ["SIGNOFF_HEADER"]),
                  Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]), vdd, vddq, temp, params)
