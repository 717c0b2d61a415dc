#!/usr/bin/env python3
"""Figures of a finished run of flow/run.sh, which it never runs again.

The slacks are the worst over the corners of corners.rpt, written by the run from its final
database. The routing violations are the detailed router's metric, which its log must repeat.
"""

import json
import math
import re
import os
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
STAGE = Path("sky130hd/refresh_sequencer/base")
DRC_METRIC = "detailedroute__route__drc_errors"
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def corner_slacks(path):
    """{(corner, figure): slack in ns} from lines 'CORNER FIGURE VALUE'."""
    found = {}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{count}"
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS:
            raise ReportError(f"{where}: unparsed line '{line}'")
        key = (fields[0], fields[1])
        if key in found:
            raise ReportError(f"{where}: {fields[1]} of {fields[0]} given twice")
        found[key] = number(fields[2], where)
    for corner in CORNERS:
        for figure in SLACKS:
            if (corner, figure) not in found:
                raise ReportError(f"{path}: no {figure} for the {corner} corner")
    return found


def route_violations(logs):
    """The router's final count, from its metrics, which its log must repeat."""
    metrics_path = logs / "5_2_route.json"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise ReportError(f"{metrics_path}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{metrics_path}: {DRC_METRIC} is '{value}', not a count")

    log_path = logs / "5_2_route.log"
    counts = DRC_LINE.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no DRT-0199 count of violations")
    if not counts[-1].isdigit():
        raise ReportError(f"{log_path}: '{counts[-1]}' is not a count of violations")
    if int(counts[-1]) != value:
        raise ReportError(f"{log_path}: {counts[-1]} violations, but {metrics_path} has {value}")
    return value


def report(work):
    work = Path(work)
    slacks = corner_slacks(work / "corners.rpt")
    figures = {"route_violations": route_violations(work / "logs" / STAGE)}
    for figure in SLACKS:
        figures[figure] = min(slacks[(corner, figure)] for corner in CORNERS)
    return figures, slacks


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK (the folder of flow/run.sh, build/flow)", file=sys.stderr)
        return 2
    try:
        figures, slacks = report(argv[1])
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    for (corner, figure), value in sorted(slacks.items()):
        print(f"{corner}: {figure} {value:.4f}", file=sys.stderr)
    print(f"route_violations = {figures['route_violations']}")
    for figure in SLACKS:
        print(f"{figure} = {figures[figure]:.4f}")

    # the bench's own cpu for the project's cpu table; the flow's is the build's, in time.txt
    if "SIGNOFF_DIR" in os.environ:
        used = os.times()
        (Path(os.environ["SIGNOFF_DIR"]) / "cpu_seconds.txt").write_text(f"{used.user + used.system:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
