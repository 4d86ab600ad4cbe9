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


def write_top(folder, top, slacks, drc=""):
    reports = folder / "reports/asap7" / top / "base"
    results = folder / "results/asap7" / top / "base"
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"")
    (reports / "5_route_drc.rpt").write_text(drc)
    for corner, (setup, hold) in slacks.items():
        (folder / f"sta_{corner}.log").write_text(sta_log(corner, setup, hold))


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
