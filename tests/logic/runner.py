# ---------------------------------------------------------------------------
# runner.py          Icarus build and cocotb run of the joined tops
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP  = "logic_top"


class RunFailure(RuntimeError):
    pass


def rtl_sources(root=ROOT):
    """RTL files in the order of rtl/files.f, then the bench's top."""
    listing = root / "rtl/files.f"
    if not listing.is_file():
        raise RunFailure(f"no RTL file list {listing}")
    sources = []
    for line in listing.read_text().splitlines():
        line = line.split("//")[0].split("#")[0].strip()
        if not line:
            continue
        path = (root / line) if not Path(line).is_absolute() else Path(line)
        if not path.is_file():
            path = (listing.parent / line)
        if not path.is_file():
            raise RunFailure(f"rtl/files.f names {line}, which does not exist")
        sources.append(path)
    if not sources:
        raise RunFailure("rtl/files.f names no source")
    return sources + [HERE / "logic_top.sv"]


def simulate(work, testcases, env, module="logic_cases", root=ROOT):
    """Build the tops in work/sim_build and run the named cocotb tests.

    Returns the path of the xUnit results. A missing simulator, a compile
    error or a simulator that ends abnormally raises RunFailure.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunFailure(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for path in (str(HERE), str(root / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(root), hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=work / "sim_build", always=True,
                     log_file=work / "build.log")
    except (SystemExit, Exception) as error:
        raise RunFailure(f"the RTL and bench top do not compile: {error}; see {work / 'build.log'}") from error

    xml = work / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=list(testcases),
                    build_dir=work / "sim_build", test_dir=work, results_xml=str(xml),
                    extra_env={key: str(value) for key, value in env.items()},
                    log_file=work / f"{module}.log", seed=1)
    except SystemExit as error:
        raise RunFailure(f"the simulator ended with {error.code}; see {work / (module + '.log')}") from error
    if not xml.is_file():
        raise RunFailure(f"the simulator wrote no {xml}")
    return xml


def xunit_verdicts(xml):
    """{test name: passed} from an xUnit results file."""
    verdicts = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        verdicts[case.get("name")] = not failed and case.find("skipped") is None
    return verdicts


def environment(results_path, params, ss_params=None, **more):
    """Variables the cases read; the simulator's Python path is this one's."""
    env = dict(LOGIC_RESULTS=str(results_path), LOGIC_PARAMS=str(params))
    if ss_params is not None:
        env["LOGIC_PARAMS_SS"] = str(ss_params)
    env.update({key: str(value) for key, value in more.items()})
    return env
