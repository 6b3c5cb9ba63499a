"""Figures of the sequencer's flow, read from its reports."""

import json
import math
import re

CORNERS = ("slow", "fast")
CLOCKS = ("clk", "osc", "reset_n")
CHECKS = ("setup", "hold")
UNCHECKED = ("unclocked_pins", "unconstrained_endpoints")


class FlowError(Exception):
    pass


def metrics(text, keys):
    """Values of some keys of an ORFS metrics file (JSON)."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the metrics are not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowError("the metrics are not a JSON object")
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"the metrics have no number under {key}")
        values[key] = value
    return values


def routing_violations(text):
    """Violations left by the detailed router, from the route step's metrics."""
    value = metrics(text, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if value < 0 or value != int(value):
        raise FlowError(f"the router reports {value} violations")
    return int(value)


def read_slacks(text):
    """Slacks of flow/sta.tcl, one 'slack CORNER CLOCK CHECK NS' line each."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] != "slack":
            raise FlowError(f"unread line in the slack report: {line!r}")
        _, corner, clock, check, value = fields
        if corner not in CORNERS or clock not in CLOCKS or check not in CHECKS:
            raise FlowError(f"unknown corner, clock or check: {line!r}")
        if value == "none":
            raise FlowError(f"no {check} path was found for clock {clock} at the {corner} corner")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"the slack is not a number: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"the slack is not finite: {line!r}")
        if (corner, clock, check) in slacks:
            raise FlowError(f"slack given twice: {line!r}")
        slacks[(corner, clock, check)] = slack
    return slacks


def worst_slacks(texts):
    """Worst setup and hold slack over both corners and every clock, from the reports of every corner."""
    slacks = {}
    for text in texts:
        for key, slack in read_slacks(text).items():
            if key in slacks:
                raise FlowError(f"slack of {' '.join(key)} given in two reports")
            slacks[key] = slack
    missing = [" ".join(key) for key in _every_key() if key not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    setup = min(slack for key, slack in slacks.items() if key[2] == "setup")
    hold = min(slack for key, slack in slacks.items() if key[2] == "hold")
    return setup, hold


def _every_key():
    return [(corner, clock, check) for corner in CORNERS for clock in CLOCKS for check in CHECKS]


def read_unchecked(text):
    """Counts of flow/sta.tcl, one 'unchecked CORNER KIND COUNT' line each."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != "unchecked":
            raise FlowError(f"unread line in the unchecked report: {line!r}")
        _, corner, kind, value = fields
        if corner not in CORNERS or kind not in UNCHECKED:
            raise FlowError(f"unknown corner or kind: {line!r}")
        if not re.fullmatch(r"[0-9]+", value):
            raise FlowError(f"the count is not a whole number: {line!r}")
        if (corner, kind) in counts:
            raise FlowError(f"count given twice: {line!r}")
        counts[(corner, kind)] = int(value)
    return counts


def most_unchecked(texts):
    """Most unclocked register pins and unconstrained endpoints at either corner, from the reports of every corner."""
    counts = {}
    for text in texts:
        for key, count in read_unchecked(text).items():
            if key in counts:
                raise FlowError(f"count of {' '.join(key)} given in two reports")
            counts[key] = count
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in UNCHECKED if (corner, kind) not in counts]
    if missing:
        raise FlowError(f"no count for {', '.join(missing)}")
    return tuple(max(counts[(corner, kind)] for corner in CORNERS) for kind in UNCHECKED)
