"""Known-answer tests of the flow's report reading in flow/reports.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
from reports import (FlowError, metrics, most_unchecked, read_slacks, read_unchecked,  # noqa: E402
                     routing_violations, worst_slacks)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report(values):
    """A slack report of one corner from {(clock, check): slack}."""
    corner = values.pop("corner")
    return "".join(f"slack {corner} {clock} {check} {slack}\n" for (clock, check), slack in values.items())


def corner(name, clk_setup=50.0, osc_setup=20000.0, clk_hold=0.5, osc_hold=0.6, reset_setup=30.0, reset_hold=19.0):
    return report({"corner": name, ("clk", "setup"): clk_setup, ("osc", "setup"): osc_setup,
                   ("reset_n", "setup"): reset_setup, ("clk", "hold"): clk_hold, ("osc", "hold"): osc_hold,
                   ("reset_n", "hold"): reset_hold})


def counts(name, unclocked, unconstrained):
    return f"unchecked {name} unclocked_pins {unclocked}\nunchecked {name} unconstrained_endpoints {unconstrained}\n"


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
    # the worst setup is the reset clock's at the slow corner, the worst hold clk's at the fast one
    setup, hold = worst_slacks([case("slack_slow.txt"), case("slack_fast.txt")])
    assert setup == pytest.approx(29.6615)
    assert hold == pytest.approx(0.1875)


def test_slacks_read_every_line():
    slacks = read_slacks(case("slack_fast.txt"))
    assert slacks[("fast", "osc", "setup")] == pytest.approx(24999.0254)
    assert slacks[("fast", "clk", "hold")] == pytest.approx(0.1875)
    assert slacks[("fast", "reset_n", "hold")] == pytest.approx(19.741)
    assert len(slacks) == 6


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


@pytest.mark.parametrize("reset_setup, reset_hold, expected", [
    (1.5, 0.1, (1.5, 0.1)),
    (80.0, 40.0, (50.0, 0.5)),
])
def test_reset_clock_taken(reset_setup, reset_hold, expected):
    reports = [corner("slow", reset_setup=90.0, reset_hold=45.0),
               corner("fast", reset_setup=reset_setup, reset_hold=reset_hold)]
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


def test_missing_reset_clock():
    text = "".join(line + "\n" for line in case("slack_slow.txt").splitlines() if " reset_n setup " not in line)
    with pytest.raises(FlowError, match="slow reset_n setup"):
        worst_slacks([text, case("slack_fast.txt")])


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


# unclocked register pins and unconstrained endpoints

def test_unchecked_known_answer():
    # the slow corner has more unclocked pins, the fast one more unconstrained endpoints
    assert most_unchecked([case("unchecked_slow.txt"), case("unchecked_fast.txt")]) == (13, 5)


def test_unchecked_read_every_line():
    values = read_unchecked(case("unchecked_slow.txt"))
    assert values == {("slow", "unclocked_pins"): 13, ("slow", "unconstrained_endpoints"): 2}


@pytest.mark.parametrize("order", [1, -1])
def test_unchecked_worst_corner_in_both_orders(order):
    reports = [counts("slow", 0, 7), counts("fast", 3, 1)][::order]
    assert most_unchecked(reports) == (3, 7)


def test_unchecked_none():
    assert most_unchecked([counts("slow", 0, 0), counts("fast", 0, 0)]) == (0, 0)


def test_unchecked_missing_corner():
    with pytest.raises(FlowError, match="fast"):
        most_unchecked([case("unchecked_slow.txt")])


def test_unchecked_missing_kind():
    text = "unchecked fast unclocked_pins 0\n"
    with pytest.raises(FlowError, match="fast unconstrained_endpoints"):
        most_unchecked([case("unchecked_slow.txt"), text])


def test_unchecked_empty():
    with pytest.raises(FlowError):
        most_unchecked([])
    with pytest.raises(FlowError):
        most_unchecked(["", ""])


@pytest.mark.parametrize("line", [
    "unchecked fast unclocked_pins",
    "unchecked fast unclocked_pins 0 pins",
    "unchecked fast unclocked_pins -1",
    "unchecked fast unclocked_pins 1.5",
    "unchecked fast unclocked_pins none",
    "unchecked fast unclocked_pins \u00b2",
    "unchecked typical unclocked_pins 0",
    "unchecked fast unclocked 0",
    "slack fast clk hold 0.2",
    "Error: sta.tcl, 30 invalid command name",
])
def test_unchecked_garbled_line(line):
    text = case("unchecked_fast.txt").replace("unchecked fast unclocked_pins 0", line)
    with pytest.raises(FlowError):
        most_unchecked([case("unchecked_slow.txt"), text])


def test_unchecked_same_report_twice():
    with pytest.raises(FlowError):
        most_unchecked([case("unchecked_slow.txt"), case("unchecked_slow.txt")])
