#!/usr/bin/env python3
"""Figures of a finished run of flow/run.sh, which it never runs again.

The slacks are the worst over the corners of corners.rpt, and the limit violations the larger
count of the two corners, all timed by the run from its final database. The routing violations
are the detailed router's metric and the antenna violations those of check_antennas on the final
database, and each log must repeat its count. The DRC errors are the markers of the kit's KLayout
deck on the final GDS, which must have run its front-end, back-end and grid rules.
"""

import json
import math
import re
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns", "gate_setup_slack_ns", "gate_hold_slack_ns")
LIMITS = ("slew_violations", "capacitance_violations", "fanout_violations")
STAGE = Path("sky130hd/refresh_sequencer/base")
DRC_METRIC = "detailedroute__route__drc_errors"
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")
COUNT = re.compile(r"\d+")

# one rule of each group the deck runs only when asked: front end, back end, grid
DRC_DECK = "sky130A_mr.drc"
DRC_TOP = "refresh_sequencer"
DRC_RULES = ("poly.1a", "m1.1", "m1_OFFGRID")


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


def count(text, where):
    if not COUNT.fullmatch(text):
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def corner_figures(path):
    """{(corner, figure): value} from lines 'CORNER FIGURE VALUE'; slacks in ns, limits as counts."""
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS + LIMITS:
            raise ReportError(f"{where}: unparsed line '{line}'")
        key = (fields[0], fields[1])
        if key in found:
            raise ReportError(f"{where}: {fields[1]} of {fields[0]} given twice")
        found[key] = number(fields[2], where) if fields[1] in SLACKS else count(fields[2], where)
    for corner in CORNERS:
        for figure in SLACKS + LIMITS:
            if (corner, figure) not in found:
                raise ReportError(f"{path}: no {figure} for the {corner} corner")
    return found


def logged_count(log_path, line, tag, what, value, source):
    """The last count that LINE finds in the log, which must equal VALUE."""
    counts = line.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no {tag} count of {what}")
    if not COUNT.fullmatch(counts[-1]):
        raise ReportError(f"{log_path}: '{counts[-1]}' is not a count of {what}")
    if int(counts[-1]) != value:
        raise ReportError(f"{log_path}: {counts[-1]} {what}, but {source} has {value}")
    return value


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
    return logged_count(logs / "5_2_route.log", DRC_LINE, "DRT-0199", "violations", value, metrics_path)


def antenna_violations(work):
    """Nets that break the antenna rules in the final database, which the run's log must repeat."""
    path = work / "antenna.rpt"
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0].split()) != 2 or lines[0].split()[0] != "antenna_violations":
        raise ReportError(f"{path}: no single line 'antenna_violations COUNT'")
    value = count(lines[0].split()[1], f"{path}:1")
    return logged_count(work / "corners.log", ANTENNA_LINE, "ANT-0002", "antenna net violations", value, path)


def report_items(path, script, top, rules, writer=None):
    """The rules and the items of a KLayout report database that script (named writer in
    messages) wrote for top cell top, with every rule of rules among its categories."""
    writer = writer or script
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database")
    if script not in (root.findtext("generator") or ""):
        raise ReportError(f"{path}: not written by {writer}")
    if (root.findtext("top-cell") or "").strip() != top:
        raise ReportError(f"{path}: top cell is not {top}")
    found = {(name.text or "").strip() for name in root.iterfind("categories/category/name")}
    for rule in rules:
        if rule not in found:
            raise ReportError(f"{path}: no rule {rule}, so {writer} did not run all its rules")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items, so no count of errors")
    return found, list(items.iterfind("item"))


def drc_errors(path):
    """Markers in the kit's deck's report database, each counted as often as its multiplicity."""
    _, items = report_items(path, DRC_DECK, DRC_TOP, DRC_RULES, f"the kit's deck {DRC_DECK}")
    errors = 0
    for item in items:
        multiplicity = item.findtext("multiplicity")
        errors += 1 if multiplicity is None else count(multiplicity.strip(), f"{path}: multiplicity")
    return errors


def report(work):
    work = Path(work)
    corners = corner_figures(work / "corners.rpt")
    figures = {"route_violations": route_violations(work / "logs" / STAGE)}
    for figure in SLACKS:
        figures[figure] = min(corners[(corner, figure)] for corner in CORNERS)
    for figure in LIMITS:
        figures[figure] = max(corners[(corner, figure)] for corner in CORNERS)
    figures["antenna_violations"] = antenna_violations(work)
    figures["drc_errors"] = drc_errors(work / "drc.lyrdb")
    return figures, corners


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK (the folder of flow/run.sh, build/flow)", file=sys.stderr)
        return 2
    try:
        figures, corners = report(argv[1])
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        for figure in SLACKS:
            print(f"{corner}: {figure} {corners[(corner, figure)]:.4f}", file=sys.stderr)
        for figure in LIMITS:
            print(f"{corner}: {figure} {corners[(corner, figure)]}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}" if figure in SLACKS else f"{figure} = {value}")

    # the bench's own cpu for the project's cpu table; the flow's is the build's, in time.txt
    if "SIGNOFF_DIR" in os.environ:
        used = os.times()
        (Path(os.environ["SIGNOFF_DIR"]) / "cpu_seconds.txt").write_text(f"{used.user + used.system:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
