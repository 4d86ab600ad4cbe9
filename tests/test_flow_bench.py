# -----------------------------------------------------------------------------
# test_flow_bench.py  Report reading of the stock-flow bench
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

FlowError = flow.FlowError


def sta_log(corner, setup, hold, unconstrained=0, area="412.7", util="46.1"):
    return f"""\
Startpoint: lanes[3].word[7]$_DFF_PN0_
slack (MET)
figure corner = {corner}
figure setup_slack_ps = {setup}
figure hold_slack_ps = {hold}
figure unconstrained_endpoints = {unconstrained}
figure cells = 2113
figure antenna_violations = 0
Design area {area} um^2 {util}% utilization.
"""


DRC_REPORT = """\
violation type: Short
	srcs: net1 net2
	bbox = ( 10.1, 2.3 ) - ( 10.2, 2.4) on Layer M2
violation type: Metal Spacing
	srcs: net3 net4
	bbox = ( 1, 2 ) - ( 3, 4) on Layer M3
"""


def step_log(wall="0:07.36", user="6.75", system="1.03", peak_kb="324952"):
    return f"""\
[INFO GPL-0002] DBU: 4000
Elapsed time: {wall}[h:]min:sec. CPU time: user {user} sys {system} (105%). Peak memory: {peak_kb}KB.
"""


ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 812 violations.
[INFO DRT-0199]   Number of violations = 627.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 2nd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 8102 um.
"""

STEPS = ("1_2_yosys", "2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell",
         "6_1_merge")


def write_top(folder, top, slacks, drc="", route=ROUTE_LOG):
    reports = folder / "reports/asap7" / top / "base"
    results = folder / "results/asap7" / top / "base"
    logs = folder / "logs/asap7" / top / "base"
    for path in (reports, results, logs):
        path.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"")
    (reports / "5_route_drc.rpt").write_text(drc)
    for corner, (setup, hold) in slacks.items():
        (folder / f"sta_{corner}.log").write_text(sta_log(corner, setup, hold))
    for step in STEPS:
        (logs / f"{step}.log").write_text((route if step == "5_2_route" else "") + step_log())


# -----------------------------------------------------------------------------
# known reports
# -----------------------------------------------------------------------------
def test_sta_log_figures():
    figures = flow.parse_sta(sta_log("slow", "-12.5", "31.0", 3), "sta")
    assert figures["setup_slack_ps"] == -12.5
    assert figures["hold_slack_ps"] == 31.0
    assert figures["unconstrained_endpoints"] == 3
    assert figures["cells"] == 2113
    assert figures["area_um2"] == 412.7
    assert figures["utilisation_pct"] == 46.1


def test_drc_report_counts_each_violation():
    assert flow.parse_drc(DRC_REPORT, "drc") == 2
    assert flow.parse_drc("", "drc") == 0


def test_top_takes_the_worst_corner_either_way(tmp_path):
    write_top(tmp_path / "a", "dev_top", {"slow": ("-20.0", "45.0"), "fast": ("80.0", "4.0")})
    write_top(tmp_path / "b", "dev_top", {"slow": ("80.0", "4.0"), "fast": ("-20.0", "45.0")}, DRC_REPORT)
    a = flow.top_figures(tmp_path / "a", "dev_top")
    b = flow.top_figures(tmp_path / "b", "dev_top")
    assert (a["setup_slack_ps"], a["hold_slack_ps"]) == (-20.0, 4.0)
    assert (b["setup_slack_ps"], b["hold_slack_ps"]) == (-20.0, 4.0)
    assert a["setup_slack_slow_ps"] == -20.0 and b["setup_slack_fast_ps"] == -20.0
    assert (a["violations"], b["violations"]) == (0, 2)


def test_step_log_time_and_memory():
    figures = flow.parse_step(step_log("1:02:30.00", "3000.0", "600.0", "11219763"), "step")
    assert figures["wall_minutes"] == pytest.approx(62.5)
    assert figures["cpu_minutes"] == pytest.approx(60.0)
    assert figures["peak_gib"] == pytest.approx(10.7, abs=0.01)
    short = flow.parse_step(step_log("12:06.00", "60.0", "0.0", "1048576"), "step")
    assert (short["wall_minutes"], short["cpu_minutes"], short["peak_gib"]) == (pytest.approx(12.1), 1.0, 1.0)


def test_route_iterations_in_order():
    assert flow.parse_route_iterations(ROUTE_LOG, "route") == [627, 38, 0]
    reordered = ROUTE_LOG.replace("= 627.", "= 5.").replace("= 0.", "= 627.")
    assert flow.parse_route_iterations(reordered, "route") == [5, 38, 627]


def test_stages_sum_their_steps(tmp_path):
    write_top(tmp_path, "dev_top", {"slow": ("1.0", "2.0"), "fast": ("3.0", "4.0")})
    logs = tmp_path / "logs/asap7/dev_top/base"
    (logs / "6_1_merge.log").write_text(step_log("1:00.00", "30.0", "30.0", "2097152"))
    figures = flow.top_figures(tmp_path, "dev_top")
    assert figures["finish_minutes"] == pytest.approx(1.0 + 7.36 / 60)
    assert figures["finish_cpu_minutes"] == pytest.approx(1.0 + 7.78 / 60)
    assert figures["finish_peak_gib"] == pytest.approx(2.0)
    assert figures["synth_peak_gib"] == pytest.approx(324952 / 1024**2)
    assert figures["route_iterations"] == 3
    assert figures["route_iteration0_violations"] == 627
    assert figures["route_iteration2_violations"] == 0


def test_threads_argument():
    assert flow.arguments(["ctl_top", "--threads", "4"]).threads == 4
    assert flow.arguments([]).tops == ["dev_top", "ctl_top"]
    with pytest.raises(FlowError, match="threads"):
        flow.arguments(["dev_top", "--threads", "0"])


def test_worst_over_tops_either_way():
    dev = {"violations": 0, "setup_slack_ps": 30.0, "hold_slack_ps": -2.0, "unconstrained_endpoints": 0}
    ctl = {"violations": 5, "setup_slack_ps": -150.0, "hold_slack_ps": 9.0, "unconstrained_endpoints": 64}
    for order in ({"dev_top": dev, "ctl_top": ctl}, {"ctl_top": ctl, "dev_top": dev}):
        worst = flow.combine(order)
        assert worst == {"violations": 5, "setup_slack_ps": -150.0, "hold_slack_ps": -2.0,
                         "unconstrained_endpoints": 64}


# -----------------------------------------------------------------------------
# missing or garbled reports
# -----------------------------------------------------------------------------
def test_missing_figure_fails():
    text = sta_log("slow", "1.0", "2.0").replace("figure hold_slack_ps = 2.0\n", "")
    with pytest.raises(FlowError, match="hold_slack_ps"):
        flow.parse_sta(text, "sta")


def test_untimed_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow.parse_sta(sta_log("slow", "none", "2.0"), "sta")


def test_garbled_lines_fail():
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_sta(sta_log("slow", "1.0", "2.0") + "figure cells 2113\n", "sta")
    with pytest.raises(FlowError, match="design area"):
        flow.parse_sta(sta_log("slow", "1.0", "2.0", area="n/a"), "sta")
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_drc("[ERROR DRT-0001] no route\n", "drc")


def test_garbled_step_logs_fail(tmp_path):
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_step(step_log(peak_kb="n/a"), "step")
    with pytest.raises(FlowError, match="0 closing"):
        flow.parse_step("[INFO GPL-0002] DBU: 4000\n", "step")
    with pytest.raises(FlowError, match="2 closing"):
        flow.parse_step(step_log() + step_log(), "step")
    with pytest.raises(FlowError, match="without a violation count"):
        flow.parse_route_iterations(ROUTE_LOG.rsplit("[INFO DRT-0199]", 1)[0], "route")
    with pytest.raises(FlowError, match="no detailed-routing iteration"):
        flow.parse_route_iterations("Total wire length = 8102 um.\n", "route")
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_route_iterations(ROUTE_LOG.replace("= 38.", "= many."), "route")


def test_missing_step_log_fails(tmp_path):
    write_top(tmp_path, "dev_top", {"slow": ("1.0", "2.0"), "fast": ("3.0", "4.0")})
    (tmp_path / "logs/asap7/dev_top/base/4_1_cts.log").unlink()
    with pytest.raises(FlowError, match="cts"):
        flow.top_figures(tmp_path, "dev_top")
    (tmp_path / "logs/asap7/dev_top/base/5_2_route.log").unlink()
    with pytest.raises(FlowError, match="5_2_route.log"):
        flow.top_figures(tmp_path, "dev_top")


def test_missing_report_fails(tmp_path):
    write_top(tmp_path, "ctl_top", {"slow": ("1.0", "2.0")})
    with pytest.raises(FlowError, match="sta_fast.log"):
        flow.top_figures(tmp_path, "ctl_top")


def test_no_top_fails():
    with pytest.raises(FlowError):
        flow.combine({})


def test_unset_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.main(["dev_top"])


def test_unknown_top_fails():
    with pytest.raises(FlowError, match="nokit_top"):
        flow.main(["nokit_top"])
