"""Tests of flow/run.py, the readers of the sequencer's timing and routing reports."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return flow_run.read(os.path.join(CASES, name))


# slack
def test_negative_setup_slack_reads_negative():
    assert flow_run.worst_slack(case("flow_sta_setup_negative.log")) == pytest.approx(-0.4172)


def test_hold_worse_than_setup():
    assert flow_run.worst_slack(case("flow_sta_hold_worst.log")) == pytest.approx(0.2130)


def test_setup_worse_than_hold_listed_second():
    assert flow_run.worst_slack(case("flow_sta_setup_worst.log")) == pytest.approx(0.35)


@pytest.mark.parametrize("name", ["flow_sta_truncated.log", "flow_sta_unconstrained.log",
                                  "flow_route_drc_three.rpt"])
def test_unreadable_timing_fails(name):
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(case(name))


def test_repeated_slack_fails():
    text = case("flow_sta_hold_worst.log") * 2
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(text)


def test_missing_report_fails():
    with pytest.raises(flow_run.ReportError):
        case("flow_sta_absent.log")


# routing
def test_drc_report_counts_entries():
    report = case("flow_route_drc_three.rpt")
    assert flow_run.route_drc_violations(report, case("flow_route_three.log")) == 3


def test_empty_drc_report_of_a_clean_route():
    report = case("flow_route_drc_clean.rpt")
    assert flow_run.route_drc_violations(report, case("flow_route_clean.log")) == 0


def test_drc_report_against_a_log_that_disagrees_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_drc_violations(case("flow_route_drc_three.rpt"), case("flow_route_clean.log"))
    with pytest.raises(flow_run.ReportError):
        flow_run.route_drc_violations(case("flow_route_drc_clean.rpt"), case("flow_route_three.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_drc_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_clean.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_drc_violations(case("flow_route_drc_clean.rpt"), "")


def test_antenna_and_unrouted_counts():
    text = case("flow_checks_slow.log")
    assert flow_run.antenna_violations(text) == 2
    assert flow_run.unrouted_nets(text) == 1


def test_cut_checks_log_fails():
    text = case("flow_checks_cut.log")
    with pytest.raises(flow_run.ReportError):
        flow_run.antenna_violations(text)
    with pytest.raises(flow_run.ReportError):
        flow_run.unrouted_nets(text)


# the script
def test_no_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_run.main(["run.py", str(tmp_path / "run")]) == 1


def test_source_tree_refused():
    assert flow_run.main(["run.py", os.path.join(ROOT, "flow", "run")]) == 1
    assert not os.path.exists(os.path.join(ROOT, "flow", "run"))


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_run.main(["run.py"]) == 2
