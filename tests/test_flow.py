import json

import pytest

from flow.run import FlowError, corner_slacks, route_violations, worst


def section(corner, check, *rows):
    lines = [f"== {corner} {check}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<30}{slack:>16.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def report(slow_hold, fast_hold):
    return (section("slow", "setup", ("asynchronous", 48.775), ("clk", 37.8934))
            + section("slow", "hold", ("asynchronous", slow_hold), ("clk", 0.6383))
            + section("fast", "setup", ("asynchronous", 49.4228), ("clk", 39.1757))
            + section("fast", "hold", ("asynchronous", fast_hold), ("clk", 0.1596)))


def test_worst_of_groups_and_corners():
    slacks = corner_slacks(report(0.2519, 0.0967))
    assert slacks["slow", "setup"] == pytest.approx(37.8934)
    assert slacks["fast", "hold"] == pytest.approx(0.0967)
    assert worst(slacks, "setup") == pytest.approx(37.8934)
    assert worst(slacks, "hold") == pytest.approx(0.0967)


def test_worst_in_either_order():
    assert worst(corner_slacks(report(-0.3, 0.2)), "hold") == pytest.approx(-0.3)
    assert worst(corner_slacks(report(0.2, -0.3)), "hold") == pytest.approx(-0.3)


def test_missing_corner_fails():
    text = report(0.2, 0.1)
    with pytest.raises(FlowError, match="fast"):
        corner_slacks(text[:text.index("== fast setup")])


def test_empty_section_fails():
    text = section("slow", "setup") + report(0.2, 0.1).split("\n\n", 1)[1]
    with pytest.raises(FlowError, match="no constrained setup path"):
        corner_slacks(text)


@pytest.mark.parametrize("line", ["No paths found.", "clk INF", "clk 1.2.3"])
def test_garbled_report_fails(line):
    with pytest.raises(FlowError, match="unreadable"):
        corner_slacks(report(0.2, 0.1) + line + "\n")


def test_route_violations():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 7})) == 7


@pytest.mark.parametrize("metrics", ["", "{", "{}", '{"detailedroute__route__drc_errors": "3"}',
                                     '{"detailedroute__route__drc_errors": null}',
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_unreadable_violations_fail(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics)
