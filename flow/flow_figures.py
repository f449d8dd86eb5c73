#!/usr/bin/env python3
"""Flow figures: router violations, worst setup and hold slack over corners."""
import json
import math
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER = re.compile(r"^corner: (\S+)\s*$")
UNITS = re.compile(r"^units: (\S+)\s*$")


class FigureError(Exception):
    """A report or a number is missing or unreadable."""


def route_violations(path):
    """Violations left after detailed routing, from the flow's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FigureError(f"no route metrics: {error}") from None
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FigureError(f"{path}: no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def corner_slacks(path):
    """(corner, setup, hold) in ns from one corner's report."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"no timing report: {error}") from None
    corner, units, found = None, None, {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("corner:"):
            match = CORNER.match(line)
            if not match or corner is not None:
                raise FigureError(f"{path}:{number}: bad or second corner line: {line!r}")
            corner = match.group(1)
        elif line.startswith("units:"):
            match = UNITS.match(line)
            if not match or units is not None:
                raise FigureError(f"{path}:{number}: bad or second units line: {line!r}")
            units = match.group(1)
        elif line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise FigureError(f"{path}:{number}: garbled slack line: {line!r}")
            kind, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise FigureError(f"{path}:{number}: slack {text!r} is not a number") from None
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FigureError(f"{path}:{number}: slack {text}: no constrained path")
            if kind in found:
                raise FigureError(f"{path}:{number}: second worst slack {kind}")
            found[kind] = value
        elif "unconstrained endpoint" in line:
            raise FigureError(f"{path}:{number}: {line.strip()}")
    if corner is None:
        raise FigureError(f"{path}: no corner line")
    if units != "ns":
        raise FigureError(f"{path}: time units {units!r}, not ns")
    for kind in ("max", "min"):
        if kind not in found:
            raise FigureError(f"{path}: no worst slack {kind}")
    return corner, found["max"], found["min"]


def figures(route_json, reports):
    """The three figures, and each corner's slacks."""
    if len(reports) < 2:
        raise FigureError("need a timing report for each of at least two corners")
    corners = [corner_slacks(path) for path in reports]
    names = [name for name, _, _ in corners]
    if len(set(names)) != len(names):
        raise FigureError(f"a corner twice: {names}")
    return {
        "route_violations": route_violations(route_json),
        "setup_slack_ns": min(setup for _, setup, _ in corners),
        "hold_slack_ns": min(hold for _, _, hold in corners),
        "corners": corners,
    }


def main(argv):
    if len(argv) < 4:
        print("usage: flow_figures.py ROUTE_METRICS.json STA_CORNER.rpt STA_CORNER.rpt...", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2:])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, setup, hold in result["corners"]:
        print(f"{name}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
