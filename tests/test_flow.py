import shutil
from pathlib import Path

import pytest

from etaquad.flow import RUN, corner_slacks, figures, violations
from etaquad.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_last_routing_pass_and_last_antenna_check_count():
    assert violations(CASES / "flow_route_known.log") == 3 + 1


def test_worst_of_setup_and_hold_at_each_corner():
    slacks = corner_slacks(CASES / "flow_slack_known.rpt")
    assert slacks["slow"] == pytest.approx(0.2311)
    assert slacks["fast"] == pytest.approx(-0.0420)


def test_figures_from_a_work_area(tmp_path):
    (tmp_path / "logs" / RUN).mkdir(parents=True)
    (tmp_path / "reports" / RUN).mkdir(parents=True)
    shutil.copy(CASES / "flow_route_known.log", tmp_path / "logs" / RUN / "5_2_route.log")
    shutil.copy(CASES / "flow_slack_known.rpt", tmp_path / "reports" / RUN / "6_corner_slack.rpt")
    assert figures(tmp_path) == {"violations": 4, "slack_slow_ns": 0.2311, "slack_fast_ns": -0.042}


@pytest.mark.parametrize("case, message", [
    ("missing.log", "no such report"),
    ("empty.log", "empty"),
    ("flow_route_no_antenna.log", "no antenna check"),
    ("flow_route_garbled.log", "'1O' is not a count"),
])
def test_bad_route_logs_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        violations(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("missing.rpt", "no such report"),
    ("empty.log", "empty"),
    ("flow_slack_no_fast_hold.rpt", "no section 'fast hold'"),
    ("flow_slack_no_paths.rpt", "'slow hold': 'No paths found.' holds no slack"),
    ("flow_slack_garbled.rpt", "'clk +0.15.66' holds no slack"),
])
def test_bad_slack_reports_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        corner_slacks(CASES / case)
