#!/usr/bin/env python3
"""Errors of the kit's rule licon.15 (npc encloses a poly licon by 0.1 um) in drawn blocks.

The sign-off's KLayout deck checks npc around a poly licon only inside areaid:core, so this bench
runs the one rule of benches/poly_licon_npc.drc on each block's GDS, one KLayout run a block, and
reads its report database. It prints BLOCK_poly_licons and BLOCK_errors for every block and their
sum as errors. A block with no poly licon, a KLayout run that fails, and a report that is missing,
garbled, from another script or top cell, or short of a rule all stop the bench.
"""
import argparse
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402
import measure  # noqa: E402

RULES = Path(__file__).with_name("poly_licon_npc.drc")
ERROR_RULES = ("licon.15", "licon.15_uncovered")
CHECKED = "poly_licon"


ReportError = flow_report.ReportError


def count(text, where):
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a count") from None
    if value < 1:
        raise ReportError(f"{where}: '{text}' is not a count")
    return value


def read_report(path, cell):
    """Errors and poly licons checked in one block's report database."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report database")
    categories, items = flow_report.report_items(path, RULES.name, cell, ERROR_RULES + (CHECKED,))
    errors, checked, places = 0, 0, []
    for number, item in enumerate(items, 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in categories:
            raise ReportError(f"{path}: item {number} is of an unknown rule '{rule}'")
        multiplicity = item.findtext("multiplicity")
        weight = 1 if multiplicity is None else count(multiplicity.strip(), f"{path}: item {number} multiplicity")
        if rule == CHECKED:
            checked += weight
        else:
            errors += weight
            places.append(f"{rule} {' '.join((value.text or '').strip() for value in item.iterfind('values/value'))}")
    if checked == 0:
        raise ReportError(f"{path}: no poly licon in {cell}, so the rule checked nothing")
    return errors, checked, places


def check(layout, cells, work):
    """Run the rule on each block's GDS in work; figures, KLayout's CPU seconds and error places."""
    if shutil.which("klayout") is None:
        raise ReportError("klayout is not on the PATH")
    if not cells:
        raise ReportError("no block named")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures, seconds, places = {}, 0.0, []
    for cell in cells:
        gds = (Path(layout) / f"{cell}.gds").resolve()
        if not gds.is_file():
            raise ReportError(f"{gds}: no layout")
        report = work / f"{cell}.lyrdb"
        report.unlink(missing_ok=True)
        code, used, _ = measure.run_tool(["klayout", "-b", "-r", RULES.resolve(), "-rd", f"input={gds}",
                                          "-rd", f"top_cell={cell}", "-rd", f"report={report}"],
                                         work, f"{cell}.log")
        seconds += used
        if code != 0:
            raise ReportError(f"klayout exited {code} on {gds} (see {work / (cell + '.log')})")
        errors, checked, found = read_report(report, cell)
        figures[f"{cell}_poly_licons"] = checked
        figures[f"{cell}_errors"] = errors
        places += [f"{cell}: {place}" for place in found]
    figures["errors"] = sum(figures[f"{cell}_errors"] for cell in cells)
    return figures, seconds, places


def main(argv=None):
    parser = argparse.ArgumentParser(description="errors of the kit's rule licon.15 in drawn blocks")
    parser.add_argument("layout", help="folder of the blocks' GDS, CELL.gds each")
    parser.add_argument("cells", nargs="+", help="blocks to check, each the top cell of its GDS")
    parser.add_argument("--work", help="folder for KLayout's reports and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("poly_licon_npc.py: give --work, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures, seconds, places = check(args.layout, args.cells, work)
    except ReportError as error:
        print(f"poly_licon_npc.py: {error}", file=sys.stderr)
        return 1
    for place in places:
        print(place, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    # KLayout's cpu and this script's, for the project's cpu table
    used = os.times()
    (Path(work) / "cpu_seconds.txt").write_text(f"{seconds + used.user + used.system:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
