import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "poly_licon_npc"
SCRIPT = ROOT / "benches" / "poly_licon_npc.py"
sys.path.insert(0, str(ROOT / "benches"))
import poly_licon_npc  # noqa: E402

POLY, LICON, NPC, DIFF = (66, 20), (66, 44), (95, 20), (65, 20)
HALF = 0.085


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def poly_pad(cell, x, right, others=0.1, npc=True):
    """A licon on a poly pad at (x, 0), its npc 'right' past the licon's right edge and 'others' elsewhere."""
    rect(cell, POLY, x - 0.135, -0.165, x + 0.135, 0.165)
    rect(cell, LICON, x - HALF, -HALF, x + HALF, HALF)
    if npc:
        rect(cell, NPC, x - HALF - others, -HALF - others, x + HALF + right, HALF + others)


def diff_licon(cell, x):
    rect(cell, DIFF, x - 0.2, -0.2, x + 0.2, 0.2)
    rect(cell, LICON, x - HALF, -HALF, x + HALF, HALF)


def write(name, draw, top=None):
    CASES.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(top or name)
    draw(cell)
    lib.write_gds(str(CASES / f"{name}.gds"))


def run(cells, work):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES), *cells, "--work", str(work)],
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return done, figures


@pytest.fixture(scope="module", autouse=True)
def cases():
    write("enclosed", lambda c: poly_pad(c, 0, 0.1))
    write("short", lambda c: poly_pad(c, 0, 0.095))
    write("wide_short", lambda c: poly_pad(c, 0, 0.1, others=0.2) or poly_pad(c, 2, 0.05))
    write("two_short", lambda c: poly_pad(c, 0, 0.095) or poly_pad(c, 2, 0.1, others=0.05))
    write("uncovered", lambda c: poly_pad(c, 0, 0.1, npc=False))
    write("diff_licon", lambda c: poly_pad(c, 0, 0.1) or diff_licon(c, 2))
    write("diff_only", lambda c: diff_licon(c, 0))
    write("renamed", lambda c: poly_pad(c, 0, 0.1), top="other")
    (CASES / "garbled.gds").write_text("not a layout\n")


def test_enclosure_of_the_rule_passes(tmp_path):
    # twice the rule would fail this case
    done, figures = run(["enclosed"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"enclosed_poly_licons": 1, "enclosed_errors": 0, "errors": 0}
    assert (tmp_path / "cpu_seconds.txt").read_text().strip()


def test_enclosure_just_under_the_rule_fails(tmp_path):
    # half the rule would pass this case
    done, figures = run(["short"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["short_errors"] == 1 and figures["errors"] == 1
    assert "short: licon.15" in done.stderr


def test_every_short_side_is_counted(tmp_path):
    done, figures = run(["wide_short", "two_short"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["wide_short_poly_licons"] == 2 and figures["wide_short_errors"] == 1
    assert figures["two_short_poly_licons"] == 2 and figures["two_short_errors"] == 4
    assert figures["errors"] == 5


def test_a_poly_licon_with_no_npc_is_an_error(tmp_path):
    done, figures = run(["uncovered"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["uncovered_errors"] == 1
    assert "licon.15_uncovered" in done.stderr


def test_a_licon_on_diff_needs_no_npc(tmp_path):
    done, figures = run(["diff_licon"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"diff_licon_poly_licons": 1, "diff_licon_errors": 0, "errors": 0}


@pytest.mark.parametrize("order", [["short", "enclosed"], ["enclosed", "short"]])
def test_errors_stay_with_their_block_in_either_order(tmp_path, order):
    done, figures = run(order, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["short_errors"] == 1 and figures["enclosed_errors"] == 0 and figures["errors"] == 1
    assert [name for name in figures][-1] == "errors"


@pytest.mark.parametrize("cells, message", [
    (["missing"], "no layout"),
    (["enclosed", "garbled"], "klayout exited"),
    (["renamed"], "klayout exited"),
    (["diff_only"], "no poly licon"),
])
def test_a_block_that_cannot_be_checked_fails(tmp_path, cells, message):
    done, figures = run(cells, tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert figures == {}


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert poly_licon_npc.main([str(CASES), "enclosed"]) == 2


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <generator>drc: script='{script}'</generator>
 <top-cell>{top}</top-cell>
 <categories>
{categories}
 </categories>
 {items}
</report-database>
"""
CATEGORY = "  <category><name>{}</name></category>"
ITEM = "<item><category>{}</category><multiplicity>{}</multiplicity><values><value>box: (0,0;1,1)</value></values></item>"


def report(tmp_path, script="benches/poly_licon_npc.drc", top="blk", rules=("licon.15", "licon.15_uncovered", "poly_licon"),
           items=(("'licon.15'", 2), ("poly_licon", 3)), text=None):
    path = tmp_path / "blk.lyrdb"
    if text is None:
        body = "<items>" + "".join(ITEM.format(*item) for item in items) + "</items>" if items is not None else ""
        text = REPORT.format(script=script, top=top, categories="\n".join(CATEGORY.format(r) for r in rules), items=body)
    path.write_text(text)
    return path


def test_report_known_answer_with_multiplicity(tmp_path):
    errors, checked, places = poly_licon_npc.read_report(report(tmp_path), "blk")
    assert (errors, checked) == (2, 3)
    assert places == ["licon.15 box: (0,0;1,1)"]


@pytest.mark.parametrize("change, message", [
    ({"text": "<report-database><generator>"}, "blk.lyrdb"),
    ({"text": "<other/>"}, "not a KLayout report database"),
    ({"script": "sky130A_mr.drc"}, "not written by"),
    ({"top": "other"}, "top cell is not blk"),
    ({"rules": ("licon.15", "poly_licon")}, "no rule licon.15_uncovered"),
    ({"items": None}, "no items"),
    ({"items": (("'licon.6'", 1), ("poly_licon", 1))}, "unknown rule"),
    ({"items": (("'licon.15'", "x"), ("poly_licon", 1))}, "not a count"),
    ({"items": (("'licon.15'", 1),)}, "no poly licon"),
])
def test_report_that_cannot_be_read_fails(tmp_path, change, message):
    with pytest.raises(poly_licon_npc.ReportError, match=message):
        poly_licon_npc.read_report(report(tmp_path, **change), "blk")


def test_missing_report_fails(tmp_path):
    with pytest.raises(poly_licon_npc.ReportError, match="no report database"):
        poly_licon_npc.read_report(tmp_path / "none.lyrdb", "blk")


def test_every_drawn_block_is_checked():
    drawn = []
    for config in ("leaves", "column"):
        drawn += tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["library"]["cells"]
    settings = tomllib.loads((ROOT / "signoff" / "edram.toml").read_text())
    bench = next(b for b in settings["bench"] if b["name"] == "poly_licon_npc")
    assert bench["command"].split()[3:] == drawn
