"""Tests of the flow bench's report readers."""
import pathlib

import pytest

from benches import flow, flow_report

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


def case(name):
    return (CASES / name).read_text()


def test_clean_route_has_no_violation():
    assert flow_report.route_violations(case("route_clean.log")) == 0


def test_drc_and_antenna_violations_add():
    # the last routing pass leaves 2, the antenna check after it finds 3 nets
    assert flow_report.route_violations(case("route_dirty.log")) == 5


def test_corner_slacks_known_answer():
    slacks = flow_report.corner_slacks(case("slack_slow_first.rpt"), CORNERS)
    assert slacks == {"slow": {"setup": 13.8354, "hold": 1.3874}, "fast": {"setup": 18.3006, "hold": 0.4930}}


@pytest.mark.parametrize("name", ["slack_slow_first.rpt", "slack_fast_first.rpt"])
def test_worst_over_corners_in_both_orders(name):
    slacks = flow_report.corner_slacks(case(name), CORNERS)
    assert flow_report.worst(slacks, "setup") == (13.8354, "slow")
    assert flow_report.worst(slacks, "hold") == (0.4930, "fast")


def test_violated_slack_keeps_its_sign():
    slacks = flow_report.corner_slacks(case("slack_violated.rpt"), CORNERS)
    assert flow_report.worst(slacks, "setup") == (-0.25, "slow")
    assert flow_report.worst(slacks, "hold") == (-0.08, "fast")


def test_config_names_both_corners():
    assert flow.configured_corners() == CORNERS


@pytest.mark.parametrize("text", [
    "",
    case("route_clean.log").split("[INFO DRT-0198]")[0],
    case("route_clean.log").replace("Number of violations = 0.", "Number of violations = none."),
    "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line),
])
def test_missing_or_garbled_route_log_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    case("slack_no_paths.rpt"),
    case("slack_slow_first.rpt").split("corner fast")[0],
    case("slack_slow_first.rpt").split("min_delay/hold group trim_clock\n\n", 2)[0],
    case("slack_slow_first.rpt").replace("13.8354 (MET)", "13.8354"),
    case("slack_slow_first.rpt").replace("corner fast", "corner typical"),
    case("slack_slow_first.rpt") + "corner slow\n",
])
def test_missing_or_garbled_slack_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(text, CORNERS)
