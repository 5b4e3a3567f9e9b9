#!/usr/bin/env python3
# =============================================================================
# flow_report.py: slack, violations and size of the routed sequencer
# =============================================================================
"""Read the reports that flow/run.sh leaves in its work folder and print:

    setup_slack_ns = X      worst setup slack over the slow and fast corners
    hold_slack_ns = X       worst hold slack over the slow and fast corners
    violations = N          detailed-routing DRC plus antenna violations
    area_um2 = X            routed core area
    cells = N               placed cells, fillers aside

A missing report, a missing corner or figure, or a line that does not read
prints an error line, no figure, and exits 1.
"""

import json
import math
import re
import sys
from pathlib import Path

STAGES = Path("ihp-sg13g2") / "nw_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives 1e30 where no path is constrained.
NO_PATH_NS = 1e20

SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


def read_slack(path):
    """{(corner, check): slack in ns} from the corner slack report."""
    slack = {}
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            if not text.strip():
                continue
            match = SLACK_LINE.match(text.strip())
            if not match or match[2] not in CHECKS:
                raise ValueError(f"{path}:{number}: not a 'corner check slack' line: {text.strip()[:80]}")
            try:
                value = float(match[3])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {match[3]!r} is not a number")
            if abs(value) >= NO_PATH_NS:
                raise ValueError(f"{path}:{number}: {match[1]} {match[2]} has no constrained path")
            slack[(match[1], match[2])] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ValueError(f"{path}: no {check} slack at the {corner} corner")
    return slack


def read_metrics(path, names):
    """The named numbers from one of the flow's metrics files."""
    with open(path) as stream:
        try:
            metrics = json.load(stream)
        except json.JSONDecodeError as problem:
            raise ValueError(f"{path}: not JSON ({problem})") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")
    values = {}
    for name in names:
        if name not in metrics:
            raise ValueError(f"{path}: no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def count(value, name):
    if value != int(value) or value < 0:
        raise ValueError(f"{name} is {value}, not a count")
    return int(value)


def figures(work):
    """The five figures of a finished flow in the work folder."""
    work = Path(work)
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    slack = read_slack(reports / "6_corner_slack.rpt")

    route = read_metrics(logs / "5_2_route.json",
                         ["detailedroute__route__drc_errors",
                          "detailedroute__antenna__violating__nets"])
    final = read_metrics(logs / "6_report.json",
                         ["finish__design__core__area",
                          "finish__design__instance__count"])

    drc = count(route["detailedroute__route__drc_errors"], "routing DRC errors")
    antenna = count(route["detailedroute__antenna__violating__nets"], "antenna violations")
    area = final["finish__design__core__area"]
    if area <= 0:
        raise ValueError(f"core area is {area}")

    return {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns":  min(slack[(corner, "hold")] for corner in CORNERS),
        "violations":     drc + antenna,
        "area_um2":       area,
        "cells":          count(final["finish__design__instance__count"], "cell count"),
    }


def main(argv):
    if len(argv) != 2:
        print("error: usage: flow_report.py WORK_FOLDER")
        return 1
    try:
        found = figures(argv[1])
    except (OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"cells = {found['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
