from pathlib import Path

import pytest

from listra import flow

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_report.txt").read_text()


def test_worst_slack_over_both_corners():
    assert flow.slacks(REPORT) == (-0.25, 0.04)


def test_worst_slack_in_the_other_order():
    swapped = REPORT.replace("slack slow setup -0.250", "slack slow setup 1.500", 1)
    swapped = swapped.replace("slack fast setup 1.500", "slack fast setup -0.250", 1)
    assert flow.slacks(swapped)[0] == -0.25


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(REPORT.replace("slack fast hold 0.040\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(REPORT.replace("slack fast hold 0.040", "slack fast hold NaN"))


def test_antennas():
    assert flow.antenna_count(REPORT) == 0
    with pytest.raises(flow.FlowError):
        flow.antenna_count(REPORT.replace("antenna 0\n", ""))


def test_capture_skew_is_clock_less_tap():
    skews = flow.capture_skews(REPORT)
    assert skews[("start_tap", "seen_reg/D", "slow")] == pytest.approx(1.15 - 0.45)
    assert skews[("stop_tap", "seen_fall_reg/D", "fast")] == pytest.approx(0.40 - 0.90)


def test_capture_without_a_tap_fails():
    start_only = REPORT.split("capture_begin stop_tap")[0]
    with pytest.raises(flow.FlowError):
        flow.capture_skews(start_only)


def test_capture_without_a_path_fails():
    with pytest.raises(flow.FlowError):
        flow.capture_skews(REPORT.replace("0.90   data arrival time", "no path"))


def test_worst_magnitude_in_both_orders():
    assert flow.worst_magnitude([0.7, -0.9]) == -0.9
    assert flow.worst_magnitude([-0.9, 0.7]) == -0.9
    assert flow.worst_magnitude([0.2, -0.1]) == 0.2


def test_route_violations():
    assert flow.route_violations(CASES / "flow_route_drc.rpt") == 2
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / "no_such.rpt")
