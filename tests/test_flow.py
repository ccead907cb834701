import importlib.util
import os

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "run.py")
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# VIOLATIONS

def test_route_violations_from_the_last_iteration():
    assert flow.route_violations(case("flow_drc.rpt"), case("flow_route.log")) == 1


def test_antenna_violations_from_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 3


def test_report_and_log_that_disagree_fail(tmp_path):
    report = tmp_path / "empty.rpt"
    report.write_text("")
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(report, case("flow_route.log"))


def test_missing_drc_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(case("flow_absent.rpt"), case("flow_route.log"))


def test_route_log_cut_short_fails():
    with pytest.raises(flow.FlowError, match="no detailed-router violation count"):
        flow.route_violations(case("flow_drc.rpt"), case("flow_route_cut.log"))
    with pytest.raises(flow.FlowError, match="no antenna pin violation count"):
        flow.antenna_violations(case("flow_route_cut.log"))


# SLACK

def test_slack_of_one_corner():
    assert flow.read_slacks(case("flow_sta_fast.rpt")) == {
        "setup_slack_ns": 1198.7491, "hold_slack_ns": 0.1281}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners_in_either_order(order):
    reports = [case(f"flow_sta_{corner}.rpt") for corner in order]
    assert flow.worst_slacks(reports) == {"setup_slack_ns": 1197.5751, "hold_slack_ns": 0.1281}


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slacks([case("flow_sta_slow.rpt"), case("flow_sta_garbled.rpt")])


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.worst_slacks([case("flow_sta_unconstrained.rpt"), case("flow_sta_fast.rpt")])


def test_missing_corner_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.worst_slacks([case("flow_sta_slow.rpt"), case("flow_sta_absent.rpt")])
    with pytest.raises(flow.FlowError, match="no corner report"):
        flow.worst_slacks([])


def test_repeated_slack_line_fails(tmp_path):
    report = tmp_path / "twice.rpt"
    report.write_text("setup_slack_ns 1.0\nsetup_slack_ns 2.0\nhold_slack_ns 0.1\n")
    with pytest.raises(flow.FlowError, match="expected one setup_slack_ns line, found 2"):
        flow.read_slacks(report)
