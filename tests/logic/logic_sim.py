# ---------------------------------------------------------------------------
# logic_sim.py       Icarus builds and cocotb runs of the logic
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "logic"
FILE_LIST = ROOT / "rtl" / "files.f"
SWING_CAL = ROOT / "rtl" / "swing_cal.sv"
SWING_CAL_STUB = ROOT / "build" / "stub" / "swing_cal.sv"


class LogicSimError(RuntimeError):
    """A logic simulation could not be built or run, or it failed."""


def require_tools():
    """Raise LogicSimError naming whichever of Icarus or cocotb is missing."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicSimError("iverilog and vvp (Icarus Verilog) are not on PATH, so the logic cannot be simulated")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise LogicSimError(f"cocotb is not importable ({error}), so the logic cannot be simulated") from error


def rtl_sources():
    """Files of rtl/files.f in order; swing_cal from its stub while rtl/ has none."""
    if not FILE_LIST.is_file():
        raise LogicSimError(f"{FILE_LIST} is missing")
    sources = []
    for number, line in enumerate(FILE_LIST.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        path = ROOT / line
        if path == SWING_CAL and not path.is_file():
            path = SWING_CAL_STUB
        if not path.is_file():
            raise LogicSimError(f"{FILE_LIST.name} line {number}: {line} does not exist")
        sources.append(path)
    return sources


def run(toplevel, test_module, name=None, extra_sources=(), parameters=None, testcase=None, extra_env=None):
    """Build toplevel with Icarus, run the cocotb tests of test_module, and
    return (tests, failures); raise LogicSimError if no test ran. The
    simulator's output goes to build.log and sim.log in the run's folder."""
    require_tools()
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    name = name or toplevel
    build_dir = BUILD / name
    sources = rtl_sources() + [Path(source) for source in extra_sources]
    if build_dir.exists():
        shutil.rmtree(build_dir)
    runner = get_runner("icarus")
    try:
        _build(runner, sources, toplevel, parameters, build_dir)
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        raise LogicSimError(f"{toplevel} did not compile; see {build_dir / 'build.log'}") from error
    # the runner hands this process's import path to the simulator
    for folder in (str(ROOT / "model"), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = build_dir / "results.xml"
    # Under pytest the runner exits on a failed test; the results file is
    # read here either way.
    try:
        runner.test(
            test_module=test_module,
            hdl_toplevel=toplevel,
            build_dir=build_dir,
            test_dir=build_dir,
            testcase=testcase,
            results_xml=str(results),
            log_file=build_dir / "sim.log",
            extra_env={"LOGIC_BUILD_DIR": str(build_dir), **(extra_env or {})},
        )
    except SystemExit:
        pass
    try:
        tests, failures = get_results(results)
    except RuntimeError as error:
        raise LogicSimError(f"{toplevel}: {error}") from error
    if tests == 0:
        raise LogicSimError(f"{toplevel}: no cocotb test ran")
    return tests, failures


def _build(runner, sources, toplevel, parameters, build_dir):
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        build_args=["-g2012"],
        parameters=parameters or {},
        build_dir=build_dir,
        always=True,
        log_file=build_dir / "build.log",
    )
