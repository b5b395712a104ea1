"""Figures of the logic's flow, from known logs and from logs that must fail."""

from pathlib import Path

import pytest

from sscg.flowreport import FlowReportError, corner_slack, route_violations, size

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_slow_log():
    setup, hold = corner_slack(case("flow_sta_slow.log"), "slow", "flow_sta_slow.log")
    assert setup == pytest.approx(-0.9453, abs=1e-6)
    assert hold == pytest.approx(0.3105, abs=1e-6)


def test_setup_and_hold_in_either_order():
    text = "corner = fast\nhold_slack_ns = 0.1023\nsetup_slack_ns = 1.2932\n"
    assert corner_slack(text, "fast", "log") == (1.2932, 0.1023)
    text = "corner = fast\nsetup_slack_ns = 0.1023\nhold_slack_ns = 1.2932\n"
    assert corner_slack(text, "fast", "log") == (0.1023, 1.2932)


def test_another_corners_log_fails():
    with pytest.raises(FlowReportError, match="corner"):
        corner_slack(case("flow_sta_slow.log"), "fast", "flow_sta_slow.log")


@pytest.mark.parametrize("text", [
    "corner = slow\nsetup_slack_ns = -0.9453\n",
    "corner = slow\nsetup_slack_ns = -0.9453\nhold_slack_ns = 0.3105\nhold_slack_ns = 0.2\n",
    "corner = slow\nsetup_slack_ns = -0.94x\nhold_slack_ns = 0.3105\n",
    "corner = slow\nsetup_slack_ns = nan\nhold_slack_ns = 0.3105\n",
    "corner = slow\nsetup_slack_ns = 1e+30\nhold_slack_ns = 0.3105\n",
    "setup_slack_ns = -0.9453\nhold_slack_ns = 0.3105\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowReportError):
        corner_slack(text, "slow", "log")


def test_known_route_report():
    assert route_violations(case("flow_route_drc.rpt"), "flow_route_drc.rpt") == 3


def test_clean_route_report():
    assert route_violations("", "empty") == 0


@pytest.mark.parametrize("text", ["Error: no design\n", "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"])
def test_garbled_route_report_fails(text):
    with pytest.raises(FlowReportError):
        route_violations(text, "report")


def test_known_size():
    found = size(case("flow_check.log"), "flow_check.log")
    assert found == {"cells": 8453, "flip_flops": 680, "cell_area_um2": 113061, "die_area_um2": 222723}


def test_missing_size_fails():
    text = case("flow_check.log").replace("flip_flops = 680\n", "")
    with pytest.raises(FlowReportError, match="flip_flops"):
        size(text, "flow_check.log")
