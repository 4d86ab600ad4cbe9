# -----------------------------------------------------------------------------
# test_spice.py       Bench runner: errors, missing results, corner settings
# -----------------------------------------------------------------------------
import shutil

import pytest

from aldep import spice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.op
.control
run
print v(b) > out.txt
.endc
.end
"""

FAILED_MEASURE = """* measure that cannot succeed
V1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 a 0 1k
.tran 0.1n 5n
.meas tran never when v(a)=2 rise=1
.end
"""


def test_bad_lines_finds_each_kind():
    log = "\n".join(["all fine", "Error: measure  tx  when(WHEN) : out of interval",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "simulation(s) aborted",
                     "Unable to open file x.sp"])
    assert len(spice.bad_lines(log)) == 4
    assert spice.bad_lines("Circuit: ok\nNo errors here\n") == []


def test_check_log_passes_a_clean_run(tmp_path):
    (tmp_path / "out.txt").write_text("1\n")
    spice.check_log("x", 0, "fine\n", ("out.txt",), tmp_path)


@pytest.mark.parametrize("code, text, result", [
    (1, "fine\n", "1\n"),
    (0, "Error: no such vector\n", "1\n"),
    (0, "fine\n", None),
    (0, "fine\n", ""),
])
def test_check_log_fails(tmp_path, code, text, result):
    if result is not None:
        (tmp_path / "out.txt").write_text(result)
    with pytest.raises(spice.BenchFailure):
        spice.check_log("x", code, text, ("out.txt",), tmp_path)


def test_expected_measure_failure_is_kept(tmp_path):
    text = "Error: measure  never  when(WHEN) : out of interval\n"
    spice.check_log("x", 0, text, (), tmp_path, may_fail=("never",))
    with pytest.raises(spice.BenchFailure):
        spice.check_log("x", 0, text, (), tmp_path, may_fail=("other",))


@needs_ngspice
def test_run_reads_result_and_fails_on_measure(tmp_path):
    done = spice.run([("good", GOOD, ("out.txt",))], tmp_path)
    assert (tmp_path / "good" / "out.txt").read_text().strip().endswith("7.500000e-01")
    assert "good" in done
    with pytest.raises(spice.BenchFailure, match="never"):
        spice.run([("bad", FAILED_MEASURE)], tmp_path)
    spice.run([spice.Job("tolerated", FAILED_MEASURE, may_fail=("never",))], tmp_path)


@needs_ngspice
def test_run_refuses_twin_names(tmp_path):
    with pytest.raises(spice.BenchFailure):
        spice.run([("a", GOOD), ("a", GOOD)], tmp_path, parallel=2)


def test_corner_from_environment():
    environ = {"SIGNOFF_HEADER": "/h.sp", "SIGNOFF_NETLIST": "/n.sp", "SIGNOFF_DIR": "/d",
               "SIGNOFF_VDD": "0.665", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_TEMP": "105",
               "SIGNOFF_CORNER": "ss", "SIGNOFF_RFAC": "1.15"}
    corner = spice.corner_from_environment(environ)
    assert (corner.name, corner.vdd, corner.vddq, corner.temp) == ("ss", 0.665, 0.7, 105.0)
    assert corner.params == {"rfac": 1.15}
    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(spice.BenchFailure, match="SIGNOFF_NETLIST"):
        spice.corner_from_environment(environ)
    environ["SIGNOFF_NETLIST"] = "/n.sp"
    environ["SIGNOFF_VDD"] = "0.7V!"
    with pytest.raises(spice.BenchFailure):
        spice.corner_from_environment(environ)


def test_read_measures_in_order_and_garbled():
    log = "b = 2.5e-3\nnoise\n A = -1 \n"
    assert spice.read_measures(log, ["a", "b"]) == [-1.0, 2.5e-3]
    assert spice.read_measures(log, ["b", "a"]) == [2.5e-3, -1.0]
    for text in ("a = 1.2.3\n", "a = failed\n", "", "a = nan\n"):
        with pytest.raises(spice.BenchFailure):
            spice.read_measures(text, ["a"])
    with pytest.raises(KeyError):
        spice.read_measures("", ["a"], KeyError)


# ---------------------------------------------------------------------------
# wire-load scale of the slicers and emphasis legs
# ---------------------------------------------------------------------------
def test_wire_factor_is_one_unless_set():
    assert spice.wire_factor({}) == 1.0
    assert spice.wire_param(environ={}) == "wire=1"
    assert spice.wire_factor({"SIGNOFF_WIRE": "2.0"}) == 2.0
    assert spice.wire_param("wire_leg", {"SIGNOFF_WIRE": "2"}) == "wire_leg=2"


@pytest.mark.parametrize("text", ["", "two", "0", "-2", "nan", "inf"])
def test_wire_factor_refuses_a_garbled_or_empty_scale(text):
    with pytest.raises(spice.BenchFailure):
        spice.wire_factor({"SIGNOFF_WIRE": text})
