# =============================================================================
# test_logic_flow_report.py  Tests of the flow report reader
# =============================================================================
"""Tests of the flow's report reader (quarail.flow_report): known answers, worst of setup and hold in both orders,
and missing, garbled, unconstrained or failed reports, which must raise."""

from pathlib import Path

import pytest

from quarail import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ---- slack ----

def test_slack_known_answer():
    worst, setup, hold = flow_report.worst_slack(text("sta_slow.rpt"), "slow")
    assert setup == pytest.approx(8.0909)
    assert hold == pytest.approx(0.6347)
    assert worst == pytest.approx(0.6347)


@pytest.mark.parametrize("name, worst", [("sta_fast_hold_negative.rpt", -0.12), ("sta_fast_setup_negative.rpt", -0.25)])
def test_slack_takes_the_worse_of_setup_and_hold_either_way(name, worst):
    assert flow_report.worst_slack(text(name), "fast")[0] == pytest.approx(worst)


def test_slack_of_the_other_corner_raises():
    with pytest.raises(flow_report.ReportError, match="corner"):
        flow_report.worst_slack(text("sta_slow.rpt"), "fast")


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_unconstrained.rpt", "sta_no_hold.rpt", "sta_error.rpt"])
def test_slack_bad_report_raises(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text(name), "slow")


def test_slack_repeated_line_raises():
    with pytest.raises(flow_report.ReportError, match="2 times"):
        flow_report.worst_slack(text("sta_slow.rpt") + "worst slack min -3.0\n", "slow")


def test_slack_missing_report_raises():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(None, "slow")


# ---- routing violations ----

def test_route_violations_counts_the_last_iteration():
    assert flow_report.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0
    assert flow_report.route_violations(text("route_two.log"), text("drc_two.rpt")) == 2


@pytest.mark.parametrize("log, drc", [("route_clean.log", "drc_two.rpt"), ("route_two.log", "drc_clean.rpt"),
                                      ("sta_slow.rpt", "drc_clean.rpt"), ("route_clean.log", "sta_slow.rpt")])
def test_route_violations_disagreeing_or_garbled_raise(log, drc):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text(log), text(drc))


# ---- antennas and unrouted nets ----

def test_check_counts_known_answer():
    assert flow_report.check_counts(text("checks_clean.rpt")) == (0, 0)
    assert flow_report.check_counts(text("checks_faults.rpt")) == (3, 1)


@pytest.mark.parametrize("report", [text("checks_garbled.rpt"), "antenna_violations 0\n", "", None])
def test_check_counts_bad_report_raises(report):
    with pytest.raises(flow_report.ReportError):
        flow_report.check_counts(report)


# ---- the command ----

def arguments(**given):
    files = {"route-log": "route_two.log", "drc": "drc_two.rpt", "checks": "checks_faults.rpt",
             "slow": "sta_slow.rpt", "fast": "sta_fast_hold_negative.rpt"} | given
    return [word for key, name in files.items() for word in (f"--{key}", str(CASES / name))]


def test_main_prints_the_figures(capsys):
    assert flow_report.main(arguments()) == 0
    out = capsys.readouterr().out
    assert "slack_slow_ns = 0.6347" in out
    assert "slack_fast_ns = -0.1200" in out
    assert "violations = 6" in out


def test_main_fails_on_a_missing_report(capsys):
    assert flow_report.main(arguments(slow="no_such_report.rpt")) == 1
    assert "slack_slow_ns" not in capsys.readouterr().out
