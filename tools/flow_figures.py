#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py : route and slack figures of the logic flow
# ==============================================================================
"""Read the routed logic's reports and print the flow's sign-off figures."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
CORNERS = ("slow", "fast")

# OpenSTA prints worst slacks with -digits 4, so the endpoint tables and the
# summary lines may differ in the last digit only.
SLACK_TOLERANCE_NS = 0.001

ROW = re.compile(r"\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (.+?)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def _collect_pairs(pairs):
    """Keep every value of a repeated key, because ORFS writes some twice."""
    table = {}
    for key, value in pairs:
        table.setdefault(key, []).append(value)
    return table


def _count(table, key, path):
    if key not in table:
        raise FlowReportError(f"{path}: no {key}")
    values = table[key]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{path}: {key} is not a count: {value!r}")
    return max(values)


def read_route_metrics(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text(), object_pairs_hook=_collect_pairs)
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise FlowReportError(f"{path}: not a metrics table")
    return _count(table, DRC_KEY, path), _count(table, ANTENNA_KEY, path)


def count_drc_markers(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def route_violations(metrics_path, drc_path):
    """Router DRC markers plus nets that still break the antenna rule."""
    drc, antenna = read_route_metrics(metrics_path)
    markers = count_drc_markers(drc_path)
    if markers != drc:
        raise FlowReportError(
            f"{drc_path}: {markers} markers, but {metrics_path} counts {drc} DRC errors")
    return drc + antenna


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: not a finite slack: {text!r}")
    return value


def read_sta_report(path, corner):
    """Return the worst setup and hold slack (ns) of one corner's report."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowReportError(f"{path}: not a report of the {corner} corner")

    summary = {"max": [], "min": []}
    endpoints = {"max": [], "min": []}
    table = None
    rows = 0
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        worst = WORST.match(line)
        if worst:
            summary[worst.group(1)].append(_number(worst.group(2), where))
            table = None
            continue
        group = GROUP.match(line)
        if group:
            table = group.group(1)
            rows = 0
            continue
        if table is None:
            continue
        if not line.strip():
            if rows:
                table = None
            continue
        row = ROW.search(line)
        if row:
            slack = _number(row.group(3), where)
            if (row.group(4) == "VIOLATED") != (slack < 0):
                raise FlowReportError(f"{where}: slack {slack} marked {row.group(4)}")
            endpoints[table].append(slack)
            rows += 1

    result = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        if len(summary[kind]) != 1:
            raise FlowReportError(f"{path}: expected one worst {name} slack, found {len(summary[kind])}")
        if not endpoints[kind]:
            raise FlowReportError(f"{path}: no {name} endpoints")
        worst = min(endpoints[kind])
        if abs(worst - summary[kind][0]) > SLACK_TOLERANCE_NS:
            raise FlowReportError(
                f"{path}: worst {name} endpoint {worst} disagrees with summary {summary[kind][0]}")
        result[name] = worst
    return result["setup"], result["hold"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def figures(metrics_path, drc_path, sta_paths):
    values = {"route_violations": route_violations(metrics_path, drc_path)}
    for corner in CORNERS:
        if corner not in sta_paths:
            raise FlowReportError(f"no report for the {corner} corner")
        setup, hold = read_sta_report(sta_paths[corner], corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def _corner_report(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT with CORNER in {CORNERS}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="ORFS metrics of detailed routing")
    parser.add_argument("--drc-report", required=True, help="detailed router's DRC report")
    parser.add_argument("--sta", type=_corner_report, action="append", default=[],
                        metavar="CORNER=REPORT", help="timing report of one corner")
    args = parser.parse_args(argv)

    try:
        values = figures(args.route_metrics, args.drc_report, dict(args.sta))
    except FlowReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
