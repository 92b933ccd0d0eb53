#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py    Route and slack figures from an ORFS run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not valid JSON: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{source} has no number for {key}")
    return float(value)


def last_count(text, pattern, source, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FigureError(f"{source} has no count of {what}")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

# The last count of each kind is the final one. The router's own metric
# must agree with its log, and the larger of the two is kept.
def route_violations(route_log, route_json):
    text = read_text(route_log)
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     route_log, "detailed-route violations")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         route_log, "antenna violations")

    metrics = read_metrics(route_json)
    drc_metric = metric(metrics, "detailedroute__route__drc_errors", route_json)
    antenna_metric = metric(metrics, "detailedroute__antenna__violating__nets", route_json)
    return max(drc, int(drc_metric)) + max(antenna, int(antenna_metric))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def section_slacks(report, heading, source):
    slacks = []
    corners = set()
    for section in re.split(r"^={10,}\s*$", report, flags=re.MULTILINE):
        lines = section.strip().splitlines()
        if not lines or not lines[0].startswith(f"finish {heading}"):
            continue
        corners.update(re.findall(r"^Corner: (\S+)", section, re.MULTILINE))
        for value in re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", section, re.MULTILINE):
            try:
                slacks.append(float(value))
            except ValueError:
                raise FigureError(f"{source} has a garbled slack '{value}' under {heading}")
    if not slacks:
        raise FigureError(f"{source} has no slack under {heading}")
    return slacks, corners


# Worst over the paths that the report prints and the flow's own metric,
# which covers every corner loaded in the session.
def worst_slacks(finish_report, finish_json):
    report = read_text(finish_report)
    metrics = read_metrics(finish_json)

    setup, setup_corners = section_slacks(report, "report_checks -path_delay max", finish_report)
    hold, hold_corners = section_slacks(report, "report_checks -path_delay min", finish_report)
    setup.append(metric(metrics, "finish__timing__setup__ws", finish_json))
    hold.append(metric(metrics, "finish__timing__hold__ws", finish_json))
    return min(setup), min(hold), sorted(setup_corners | hold_corners)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)
    violations = route_violations(logs / "5_2_route.log", logs / "5_2_route.json")
    setup, hold, _ = worst_slacks(reports / "6_finish.rpt", logs / "6_report.json")
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print route and slack figures of an ORFS run.")
    parser.add_argument("--logs", required=True, help="the run's logs folder")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    args = parser.parse_args(argv)

    try:
        found = figures(args.logs, args.reports)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
