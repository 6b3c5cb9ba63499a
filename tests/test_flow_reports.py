"""Known-answer tests of the flow's report reading in flow/reports.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
from reports import FlowError, metrics, read_slacks, routing_violations, worst_slacks  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report(values):
    """A slack report of one corner from {(clock, check): slack}."""
    corner = values.pop("corner")
    return "".join(f"slack {corner} {clock} {check} {slack}\n" for (clock, check), slack in values.items())


def corner(name, clk_setup=50.0, osc_setup=20000.0, clk_hold=0.5, osc_hold=0.6):
    return report({"corner": name, ("clk", "setup"): clk_setup, ("osc", "setup"): osc_setup,
                   ("clk", "hold"): clk_hold, ("osc", "hold"): osc_hold})


# routing violations

def test_violations_known_answer():
    assert routing_violations(case("route_metrics.json")) == 2


def test_violations_zero():
    assert routing_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[1, 2]",
    '{"detailedroute__route__drc_errors__iter:0": 3}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_violations_garbled_or_missing(text):
    with pytest.raises(FlowError):
        routing_violations(text)


def test_metrics_missing_key():
    with pytest.raises(FlowError):
        metrics('{"finish__design__die__area": 100.0}', ["finish__design__die__area", "finish__design__core__area"])


# slacks

def test_slacks_known_answer():
    setup, hold = worst_slacks([case("slack_slow.txt"), case("slack_fast.txt")])
    assert setup == pytest.approx(59.626)
    assert hold == pytest.approx(0.1875)


def test_slacks_read_every_line():
    slacks = read_slacks(case("slack_fast.txt"))
    assert slacks[("fast", "osc", "setup")] == pytest.approx(24999.0254)
    assert slacks[("fast", "clk", "hold")] == pytest.approx(0.1875)
    assert len(slacks) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    # the slow corner has the worse setup, the fast one the worse hold; either report may come first
    reports = [corner("slow", clk_setup=3.0, clk_hold=0.9), corner("fast", clk_setup=7.0, clk_hold=0.2)][::order]
    assert worst_slacks(reports) == (3.0, 0.2)


@pytest.mark.parametrize("clk_setup, osc_setup, clk_hold, osc_hold, expected", [
    (2.0, 9.0, 0.35, 0.3, (2.0, 0.3)),
    (9.0, 2.5, 0.3, 0.35, (2.5, 0.3)),
])
def test_worst_clock_in_both_orders(clk_setup, osc_setup, clk_hold, osc_hold, expected):
    reports = [corner("slow", clk_setup=clk_setup, osc_setup=osc_setup, clk_hold=clk_hold, osc_hold=osc_hold),
               corner("fast")]
    assert worst_slacks(reports) == expected


def test_negative_slack_kept():
    setup, hold = worst_slacks([corner("slow", clk_setup=-1.25), corner("fast", osc_hold=-0.03)])
    assert setup == -1.25
    assert hold == -0.03


def test_missing_corner():
    with pytest.raises(FlowError, match="fast"):
        worst_slacks([case("slack_slow.txt")])


def test_missing_clock():
    text = "".join(line + "\n" for line in case("slack_fast.txt").splitlines() if " osc hold " not in line)
    with pytest.raises(FlowError, match="fast osc hold"):
        worst_slacks([case("slack_slow.txt"), text])


def test_empty_reports():
    with pytest.raises(FlowError):
        worst_slacks([])
    with pytest.raises(FlowError):
        worst_slacks(["", ""])


@pytest.mark.parametrize("line", [
    "slack fast clk hold",
    "slack fast clk hold 0.2 ns",
    "slack fast clk hold none",
    "slack fast clk hold nan",
    "slack fast clk hold 0.2x",
    "slack typical clk hold 0.2",
    "slack fast clock hold 0.2",
    "slack fast clk recovery 0.2",
    "Error: sta.tcl, 12 no such clock",
])
def test_garbled_line(line):
    text = case("slack_fast.txt").replace("slack fast clk hold 0.1875", line)
    with pytest.raises(FlowError):
        worst_slacks([case("slack_slow.txt"), text])


def test_same_slack_twice():
    with pytest.raises(FlowError):
        worst_slacks([case("slack_slow.txt"), case("slack_slow.txt")])
