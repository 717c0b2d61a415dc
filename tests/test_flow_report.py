import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_report"
SCRIPT = ROOT / "flow" / "flow_report.py"
STAGE = Path("logs/sky130hd/refresh_sequencer/base")

SLACKS = {
    ("slow", "setup_slack_ns"): "7.7990",
    ("slow", "hold_slack_ns"): "0.7894",
    ("fast", "setup_slack_ns"): "9.4005",
    ("fast", "hold_slack_ns"): "0.1021",
}

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 66 violations.
[INFO DRT-0199]   Number of violations = 66.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 9 violations.
[INFO DRT-0199]   Number of violations = {middle}.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:00, elapsed time = 00:00:00, memory = 599.96 (MB), peak = 599.62 (MB)
[INFO ANT-0002] Found 0 net violations.
"""


def write_run(name, slacks=SLACKS, corners_text=None, violations=0, metrics=None, log=None):
    work = CASES / name
    shutil.rmtree(work, ignore_errors=True)
    (work / STAGE).mkdir(parents=True)
    if corners_text is None:
        corners_text = "".join(f"{corner} {figure} {value}\n" for (corner, figure), value in slacks.items())
    (work / "corners.rpt").write_text(corners_text)
    if metrics is None:
        metrics = {
            "detailedroute__route__drc_errors__iter:0": 66,
            "detailedroute__route__drc_errors": violations,
            "detailedroute__route__wirelength": 2485,
        }
    (work / STAGE / "5_2_route.json").write_text(json.dumps(metrics, indent="\t"))
    if log is None:
        log = ROUTE_LOG.format(middle=9, last=violations)
    (work / STAGE / "5_2_route.log").write_text(log)
    return work


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_known_run():
    result = run(write_run("known"))
    assert figures(result) == {"route_violations": 0, "setup_slack_ns": 7.799, "hold_slack_ns": 0.1021}
    assert "route_violations = 0\n" in result.stdout


def test_router_count():
    assert figures(run(write_run("violations", violations=3)))["route_violations"] == 3


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_corner_in_both_orders(slow_first):
    slacks = {
        ("slow", "setup_slack_ns"): "2.5000",
        ("fast", "setup_slack_ns"): "5.0000",
        ("slow", "hold_slack_ns"): "0.4000",
        ("fast", "hold_slack_ns"): "0.2000",
    }
    if not slow_first:
        slacks = {("fast" if c == "slow" else "slow", f): v for (c, f), v in slacks.items()}
        slacks = dict(reversed(list(slacks.items())))
    found = figures(run(write_run(f"order_{slow_first}", slacks)))
    assert found["setup_slack_ns"] == 2.5
    assert found["hold_slack_ns"] == 0.2


def test_negative_slack_kept():
    slacks = dict(SLACKS)
    slacks[("slow", "hold_slack_ns")] = "-0.0500"
    slacks[("fast", "setup_slack_ns")] = "-1.2500"
    found = figures(run(write_run("negative", slacks)))
    assert found["hold_slack_ns"] == -0.05
    assert found["setup_slack_ns"] == -1.25


def fails(work, words):
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


@pytest.mark.parametrize("path", ["corners.rpt", STAGE / "5_2_route.json", STAGE / "5_2_route.log"])
def test_missing_report(path):
    work = write_run("missing")
    (work / path).unlink()
    fails(work, str(Path(path).name))


def test_missing_corner_figure():
    slacks = {key: value for key, value in SLACKS.items() if key != ("fast", "hold_slack_ns")}
    fails(write_run("no_fast_hold", slacks), "no hold_slack_ns for the fast corner")


def test_empty_corner_report():
    fails(write_run("empty", corners_text=""), "no setup_slack_ns for the slow corner")


def test_missing_router_metric():
    fails(write_run("no_metric", metrics={"detailedroute__route__wirelength": 2485}), "no detailedroute")


def test_missing_router_count_in_log():
    fails(write_run("no_count", log="[INFO DRT-0267] cpu time = 00:00:00\n"), "no DRT-0199")


@pytest.mark.parametrize("value", ["0.1x21", "nan", "inf", "", "0.10.2"])
def test_garbled_slack(value):
    slacks = dict(SLACKS)
    slacks[("fast", "hold_slack_ns")] = value
    fails(write_run("garbled", slacks), "corners.rpt:4")


def test_unparsed_line():
    text = "".join(f"{c} {f} {v}\n" for (c, f), v in SLACKS.items()) + "typical hold_slack_ns 0.5\n"
    fails(write_run("unparsed", corners_text=text), "unparsed line")


def test_figure_given_twice():
    text = "".join(f"{c} {f} {v}\n" for (c, f), v in SLACKS.items()) + "fast hold_slack_ns 0.5\n"
    fails(write_run("twice", corners_text=text), "given twice")


@pytest.mark.parametrize("value", ["0", 1.5, -1, None])
def test_garbled_router_metric(value):
    metrics = {"detailedroute__route__drc_errors": value}
    fails(write_run("garbled_metric", metrics=metrics), "not a count")


def test_log_disagrees_with_metric():
    fails(write_run("disagree", violations=0, log=ROUTE_LOG.format(middle=9, last=4)), "4 violations")


def test_garbled_router_count_in_log():
    fails(write_run("garbled_log", log=ROUTE_LOG.format(middle=9, last="O")), "not a count")
