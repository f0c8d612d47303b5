# ============================================================================
# test_flow_reports.py    slack and violation counts from flow reports
# ============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_bench  # noqa: E402
from flow_reports import (FlowReportError, antenna_violations, group_slacks,  # noqa: E402
                          route_violations, worst_slack)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_worst_setup_and_hold_of_a_known_log():
    text = case("flow_timing.log")
    assert worst_slack(text, "setup", ("PH1", "PH2")) == pytest.approx(1.5887)
    assert worst_slack(text, "hold", ("PH1", "PH2")) == pytest.approx(0.2851)


def test_every_group_is_kept_apart():
    slacks = group_slacks(case("flow_timing.log"), "setup")
    assert slacks == pytest.approx({"asynchronous": 1920.3268, "PH1": 18.3272, "PH2": 1.5887})


@pytest.mark.parametrize("name", ["flow_timing.log", "flow_timing_reversed.log"])
def test_worst_whichever_order(name):
    # the worst group and the worst row come last in one log and first in the other
    text = case(name)
    assert worst_slack(text, "setup") == pytest.approx(1.5887)
    assert worst_slack(text, "hold") == pytest.approx(0.2851)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_violated.log")
    assert worst_slack(text, "setup", ("PH1", "PH2")) == pytest.approx(-2.5114)
    assert worst_slack(text, "hold", ("PH1", "PH2")) == pytest.approx(-0.0530)


def test_missing_group_fails():
    with pytest.raises(FlowReportError, match="PH3"):
        worst_slack(case("flow_timing.log"), "setup", ("PH1", "PH3"))


@pytest.mark.parametrize("name, message", [
    ("flow_timing_garbled.log", "unreadable setup row"),
    ("flow_timing_unconstrained.log", "unconstrained endpoints"),
    ("flow_timing_no_paths.log", "No paths found"),
])
def test_bad_timing_log_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        worst_slack(case(name), "setup", ("PH1", "PH2"))


def test_empty_timing_log_fails():
    with pytest.raises(FlowReportError, match="no setup table"):
        worst_slack("", "setup")


def test_unknown_check_fails():
    with pytest.raises(FlowReportError, match="unknown check"):
        worst_slack(case("flow_timing.log"), "recovery")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def test_violations_after_the_last_iteration():
    assert route_violations(case("flow_route.log"), case("flow_route_clean.rpt")) == 0
    assert route_violations(case("flow_route_stubborn.log"), case("flow_route_stubborn.rpt")) == 2


def test_last_antenna_check_counts():
    assert antenna_violations(case("flow_route.log")) == 0
    assert antenna_violations(case("flow_route_stubborn.log")) == 3


def test_log_and_report_must_agree():
    with pytest.raises(FlowReportError, match="lists 2"):
        route_violations(case("flow_route.log"), case("flow_route_stubborn.rpt"))
    with pytest.raises(FlowReportError, match="lists 0"):
        route_violations(case("flow_route_stubborn.log"), case("flow_route_clean.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(FlowReportError, match="never completes"):
        route_violations(case("flow_route_unfinished.log"), "")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowReportError, match="no antenna check"):
        antenna_violations(case("flow_route_no_antenna.log"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing report"):
        flow_bench.read(str(tmp_path / "5_route_drc.rpt"))


def test_bench_without_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
