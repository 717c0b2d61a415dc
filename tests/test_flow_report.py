import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_report"
SCRIPT = ROOT / "flow" / "flow_report.py"
STA_CHECKS = ROOT / "flow" / "sta_checks.tcl"
STAGE = Path("logs/sky130hd/refresh_sequencer/base")

SLACKS = {
    ("slow", "setup_slack_ns"): "7.7990",
    ("slow", "hold_slack_ns"): "0.7894",
    ("slow", "gate_setup_slack_ns"): "8.3120",
    ("slow", "gate_hold_slack_ns"): "1.3055",
    ("fast", "setup_slack_ns"): "9.4005",
    ("fast", "hold_slack_ns"): "0.1021",
    ("fast", "gate_setup_slack_ns"): "11.3624",
    ("fast", "gate_hold_slack_ns"): "0.5652",
}
LIMITS = {
    (corner, figure): "0"
    for corner in ("slow", "fast")
    for figure in ("slew_violations", "capacitance_violations", "fanout_violations")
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

CORNERS_LOG = """read_liberty -corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib
                              0.542   slack (MET)
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_RULES = ("poly.1a", "m1.1", "m1.2", "m2.1", "m1_OFFGRID")

DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <original-file/>
 <generator>drc: script='/opt/pdk/sky130A/libs.tech/klayout/drc/{deck}'</generator>
 <top-cell>{top}</top-cell>
 <tags>
 </tags>
 <categories>
{categories} </categories>
 <cells>
  <cell>
   <name>{top}</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
{items}</report-database>
"""

DRC_CATEGORY = """  <category>
   <name>{rule}</name>
   <description>{rule}: a rule of the deck</description>
   <categories>
   </categories>
  </category>
"""

DRC_ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>refresh_sequencer</cell>
   <visited>false</visited>
{multiplicity}   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0,0;0,5)|(0.1,5;0.1,0)</value>
   </values>
  </item>
"""


def drc_report(errors=(), rules=DRC_RULES, deck="sky130A_mr.drc", top="refresh_sequencer", items=True):
    """errors: (rule, multiplicity) pairs, a multiplicity of None leaving its element out."""
    categories = "".join(DRC_CATEGORY.format(rule=rule) for rule in rules)
    listed = ""
    if items:
        listed = " <items>\n"
        for rule, multiplicity in errors:
            line = "" if multiplicity is None else f"   <multiplicity>{multiplicity}</multiplicity>\n"
            listed += DRC_ITEM.format(rule=rule, multiplicity=line)
        listed += " </items>\n"
    return DRC_REPORT.format(deck=deck, top=top, categories=categories, items=listed)


def write_run(name, slacks=SLACKS, limits=LIMITS, corners_text=None, violations=0, metrics=None, log=None,
              antenna_text="antenna_violations 0\n", corners_log=None, drc_text=None):
    work = CASES / name
    shutil.rmtree(work, ignore_errors=True)
    (work / STAGE).mkdir(parents=True)
    if corners_text is None:
        figures = {**slacks, **limits}
        corners_text = "".join(f"{corner} {figure} {value}\n" for (corner, figure), value in figures.items())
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
    (work / "antenna.rpt").write_text(antenna_text)
    (work / "corners.log").write_text(CORNERS_LOG.format(nets=0, pins=0) if corners_log is None else corners_log)
    (work / "drc.lyrdb").write_text(drc_report() if drc_text is None else drc_text)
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
    assert figures(result) == {
        "route_violations": 0,
        "setup_slack_ns": 7.799,
        "hold_slack_ns": 0.1021,
        "gate_setup_slack_ns": 8.312,
        "gate_hold_slack_ns": 0.5652,
        "slew_violations": 0,
        "capacitance_violations": 0,
        "fanout_violations": 0,
        "antenna_violations": 0,
        "drc_errors": 0,
    }
    assert "route_violations = 0\n" in result.stdout
    assert "slow: gate_setup_slack_ns 8.3120\n" in result.stderr
    assert "fast: fanout_violations 0\n" in result.stderr


def test_router_count():
    assert figures(run(write_run("violations", violations=3)))["route_violations"] == 3


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_corner_in_both_orders(slow_first):
    figures_by_corner = {
        ("slow", "setup_slack_ns"): "2.5000",
        ("fast", "setup_slack_ns"): "5.0000",
        ("slow", "hold_slack_ns"): "0.4000",
        ("fast", "hold_slack_ns"): "0.2000",
        ("slow", "gate_setup_slack_ns"): "1.2500",
        ("fast", "gate_setup_slack_ns"): "3.7500",
        ("slow", "gate_hold_slack_ns"): "0.9000",
        ("fast", "gate_hold_slack_ns"): "0.3000",
        ("slow", "slew_violations"): "4",
        ("fast", "slew_violations"): "1",
        ("slow", "capacitance_violations"): "0",
        ("fast", "capacitance_violations"): "2",
        ("slow", "fanout_violations"): "3",
        ("fast", "fanout_violations"): "6",
    }
    if not slow_first:
        figures_by_corner = {("fast" if c == "slow" else "slow", f): v for (c, f), v in figures_by_corner.items()}
        figures_by_corner = dict(reversed(list(figures_by_corner.items())))
    text = "".join(f"{c} {f} {v}\n" for (c, f), v in figures_by_corner.items())
    found = figures(run(write_run(f"order_{slow_first}", corners_text=text)))
    assert found["setup_slack_ns"] == 2.5
    assert found["hold_slack_ns"] == 0.2
    assert found["gate_setup_slack_ns"] == 1.25
    assert found["gate_hold_slack_ns"] == 0.3
    assert found["slew_violations"] == 4
    assert found["capacitance_violations"] == 2
    assert found["fanout_violations"] == 6


def test_negative_slack_kept():
    slacks = dict(SLACKS)
    slacks[("slow", "hold_slack_ns")] = "-0.0500"
    slacks[("fast", "setup_slack_ns")] = "-1.2500"
    slacks[("fast", "gate_setup_slack_ns")] = "-0.7500"
    found = figures(run(write_run("negative", slacks)))
    assert found["hold_slack_ns"] == -0.05
    assert found["setup_slack_ns"] == -1.25
    assert found["gate_setup_slack_ns"] == -0.75


def test_antenna_count():
    work = write_run("antenna", antenna_text="antenna_violations 2\n", corners_log=CORNERS_LOG.format(nets=2, pins=5))
    assert figures(run(work))["antenna_violations"] == 2


def test_drc_count_with_multiplicity():
    text = drc_report([("m1.1", 1), ("m2.1", 2), ("m1.2", None)])
    assert figures(run(write_run("drc_count", drc_text=text)))["drc_errors"] == 4


def fails(work, words):
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


@pytest.mark.parametrize("path", ["corners.rpt", "antenna.rpt", "corners.log", "drc.lyrdb",
                                  STAGE / "5_2_route.json", STAGE / "5_2_route.log"])
def test_missing_report(path):
    work = write_run("missing")
    (work / path).unlink()
    fails(work, str(Path(path).name))


@pytest.mark.parametrize("key", [("fast", "hold_slack_ns"), ("fast", "gate_setup_slack_ns"),
                                 ("slow", "gate_hold_slack_ns")])
def test_missing_corner_slack(key):
    slacks = {k: v for k, v in SLACKS.items() if k != key}
    fails(write_run("no_slack", slacks), f"no {key[1]} for the {key[0]} corner")


@pytest.mark.parametrize("key", [("slow", "slew_violations"), ("fast", "capacitance_violations"),
                                 ("fast", "fanout_violations")])
def test_missing_corner_limit(key):
    limits = {k: v for k, v in LIMITS.items() if k != key}
    fails(write_run("no_limit", limits=limits), f"no {key[1]} for the {key[0]} corner")


def test_empty_corner_report():
    fails(write_run("empty", corners_text=""), "no setup_slack_ns for the slow corner")


@pytest.mark.parametrize("value", ["0.1x21", "nan", "inf", "", "0.10.2"])
def test_garbled_slack(value):
    slacks = dict(SLACKS)
    slacks[("fast", "hold_slack_ns")] = value
    fails(write_run("garbled", slacks), "corners.rpt:6")


@pytest.mark.parametrize("value", ["1.5", "-1", "two", "1e3"])
def test_garbled_limit_count(value):
    limits = dict(LIMITS)
    limits[("fast", "slew_violations")] = value
    fails(write_run("garbled_limit", limits=limits), "not a count")


def test_unparsed_line():
    text = "".join(f"{c} {f} {v}\n" for (c, f), v in {**SLACKS, **LIMITS}.items()) + "typical hold_slack_ns 0.5\n"
    fails(write_run("unparsed", corners_text=text), "unparsed line")


def test_figure_given_twice():
    text = "".join(f"{c} {f} {v}\n" for (c, f), v in {**SLACKS, **LIMITS}.items()) + "fast fanout_violations 0\n"
    fails(write_run("twice", corners_text=text), "given twice")


def test_missing_router_metric():
    fails(write_run("no_metric", metrics={"detailedroute__route__wirelength": 2485}), "no detailedroute")


def test_missing_router_count_in_log():
    fails(write_run("no_count", log="[INFO DRT-0267] cpu time = 00:00:00\n"), "no DRT-0199")


@pytest.mark.parametrize("value", ["0", 1.5, -1, None])
def test_garbled_router_metric(value):
    metrics = {"detailedroute__route__drc_errors": value}
    fails(write_run("garbled_metric", metrics=metrics), "not a count")


def test_log_disagrees_with_metric():
    fails(write_run("disagree", violations=0, log=ROUTE_LOG.format(middle=9, last=4)), "4 violations")


def test_garbled_router_count_in_log():
    fails(write_run("garbled_log", log=ROUTE_LOG.format(middle=9, last="O")), "not a count")


@pytest.mark.parametrize("text, words", [
    ("", "no single line"),
    ("antenna_violations\n", "no single line"),
    ("antenna_violations 0\nantenna_violations 0\n", "no single line"),
    ("antenna_nets 0\n", "no single line"),
    ("antenna_violations 0.5\n", "not a count"),
    ("antenna_violations -1\n", "not a count"),
])
def test_garbled_antenna_report(text, words):
    fails(write_run("garbled_antenna", antenna_text=text), words)


def test_antenna_log_disagrees():
    work = write_run("antenna_disagree", antenna_text="antenna_violations 0\n",
                     corners_log=CORNERS_LOG.format(nets=3, pins=3))
    fails(work, "3 antenna net violations")


def test_antenna_count_missing_from_log():
    fails(write_run("antenna_no_log", corners_log="read_liberty -corner slow\n"), "no ANT-0002")


@pytest.mark.parametrize("text, words", [
    ("", "drc.lyrdb"),
    ("<report-database>\n <items>\n", "drc.lyrdb"),
    ("<?xml version='1.0'?><layout/>", "not a KLayout report database"),
    (drc_report(items=False), "no items"),
    (drc_report(rules=("poly.1a", "m1_OFFGRID")), "no rule m1.1"),
    (drc_report(rules=("m1.1", "m1_OFFGRID")), "no rule poly.1a"),
    (drc_report(rules=("poly.1a", "m1.1")), "no rule m1_OFFGRID"),
    (drc_report(deck="sky130hd.lydrc"), "not written by the kit's deck"),
    (drc_report(top="edram_core"), "top cell is not refresh_sequencer"),
    (drc_report([("m1.1", "two")]), "not a count"),
    (drc_report([("m1.1", "-1")]), "not a count"),
])
def test_garbled_drc_report(text, words):
    fails(write_run("garbled_drc", drc_text=text), words)


# the timing checks of flow/sta_checks.tcl, in OpenROAD on the kit's Liberty

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LEF = FLOW_HOME / "platforms/sky130hd/lef"

GATES = """module gates (clk, first, second, first_clk, second_clk, out);
  input clk, first, second;
  output first_clk, second_clk, out;
  sky130_fd_sc_hd__dlclkp_1 first_gate (.GATE(first), .CLK(clk), .GCLK(first_clk));
  sky130_fd_sc_hd__dlclkp_1 second_gate (.GATE(second), .CLK(clk), .GCLK(second_clk));
  sky130_fd_sc_hd__buf_1 drive (.A(second), .X(out));
endmodule
"""

NO_GATE = """module gates (clk, first, second, out);
  input clk, first, second;
  output out;
  sky130_fd_sc_hd__dfxtp_1 held (.CLK(clk), .D(first), .Q(out));
endmodule
"""

SESSION = """read_lef {lef}/sky130_fd_sc_hd.tlef
read_lef {lef}/sky130_fd_sc_hd_merged.lef
define_corners slow fast
read_liberty -corner slow {liberty}/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast {liberty}/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog gates.v
link_design gates
create_clock -name clk -period 20 [get_ports clk]
source {checks}
"""


def openroad(name, body, netlist=GATES, session=True, files=None):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    work = CASES / "sta" / name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for file_name, text in {"gates.v": netlist, **(files or {})}.items():
        (work / file_name).write_text(text)
    head = SESSION.format(lef=LEF, liberty=LIBERTY, checks=STA_CHECKS) if session else f"source {STA_CHECKS}\n"
    (work / "run.tcl").write_text(head + body)
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "run.tcl"],
                          cwd=work, capture_output=True, text=True, timeout=120)


def results(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("RESULT "):
            _, key, value = line.split(" ", 2)
            found[key] = value
    return found


def stopped(result, words):
    assert result.returncode != 0
    assert words in result.stdout + result.stderr


GATE_SLACKS = """set_input_delay -clock clk -max {first_max} [get_ports first]
set_input_delay -clock clk -max {second_max} [get_ports second]
set_input_delay -clock clk -min {first_min} [get_ports first]
set_input_delay -clock clk -min {second_min} [get_ports second]
set pins [clock_gate_pins]
foreach corner {{slow fast}} {{
    foreach side {{max min}} {{
        puts "RESULT $corner,$side,both [gate_slack $pins $corner $side]"
        foreach pin $pins {{ puts "RESULT $corner,$side,[get_full_name $pin] [gate_slack [list $pin] $corner $side]" }}
    }}
}}
"""


@pytest.mark.parametrize("first_later", [True, False])
def test_gate_slack_of_the_worst_gate(first_later):
    late, early = ("first", "second") if first_later else ("second", "first")
    delays = {f"{late}_max": 7.0, f"{early}_max": 5.0, f"{late}_min": 1.0, f"{early}_min": 0.5}
    found = {key: float(value) for key, value in results(openroad(f"gates_{first_later}", GATE_SLACKS.format(**delays))).items()}
    for corner in ("slow", "fast"):
        setup = {name: found[f"{corner},max,{name}_gate/GATE"] for name in ("first", "second")}
        hold = {name: found[f"{corner},min,{name}_gate/GATE"] for name in ("first", "second")}
        # the later input has 2 ns less setup slack, the earlier one 0.5 ns less hold slack
        assert setup[early] - setup[late] == pytest.approx(2.0, abs=1e-4)
        assert hold[late] - hold[early] == pytest.approx(0.5, abs=1e-4)
        assert found[f"{corner},max,both"] == setup[late]
        assert found[f"{corner},min,both"] == hold[early]
    # 20 ns less 7 ns, less a setup time under 0.5 ns, which is longer at the slow corner
    assert 12.5 < found["slow,max,both"] < found["fast,max,both"] < 13.0
    assert 0.5 < found["slow,min,both"] < 0.7


def test_no_clock_gate_stops():
    stopped(openroad("no_gate", "puts [clock_gate_pins]\n", netlist=NO_GATE), "no sky130_fd_sc_hd__dlclkp clock gate")


def test_unconstrained_gate_stops():
    body = "set_input_delay -clock clk -max 5 [get_ports first]\nputs [gate_slack [clock_gate_pins] slow max]\n"
    stopped(openroad("no_path", body), "no max path ends at second_gate/GATE at the slow corner")


COMPLETE = """set_input_delay -clock clk 5 [get_ports {first second}]
set_output_delay -clock clk 5 [all_outputs]
constraints_complete
puts "RESULT complete yes"
"""


def test_complete_constraints_pass():
    assert results(openroad("complete", COMPLETE)) == {"complete": "yes"}


def test_port_without_input_delay_stops():
    body = COMPLETE.replace("{first second}", "first")
    stopped(openroad("no_input_delay", body), "1 input port missing set_input_delay")


LIMIT_COUNTS = """set_max_fanout 1 [current_design]
set_load {load} [get_ports out]
foreach corner {{slow fast}} {{ puts "RESULT $corner [limit_violations $corner]" }}
"""


def test_limit_violations_at_each_corner():
    # SECOND drives two pins, and the buffer's 0.1 pF breaks its slew and capacitance limits at
    # the slow corner only
    found = results(openroad("limits", LIMIT_COUNTS.format(load=0.1)))
    assert found == {"slow": "slew 1 capacitance 1 fanout 1", "fast": "slew 0 capacitance 0 fanout 1"}


def test_no_fanout_limit_stops():
    # the kit's Liberty sets none
    body = "set_load 0.001 [get_ports out]\nputs [limit_violations slow]\n"
    stopped(openroad("no_fanout_limit", body), "no max fanout limit reported at the slow corner")


WORST = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
drive/X                                 1.49    4.97   -3.48 ({slew})

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
second                                   10     12     -2 ({fanout})

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
_106_/Y                                 0.02    0.00    0.02 (MET)
"""

EVERY = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
drive/X                                 1.49    4.97   -3.48 (VIOLATED)
held/Q                                  1.49    2.10   -0.61 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
second                                   10     12     -2 (VIOLATED)
"""


def limit_counts(name, worst, every):
    body = 'puts "RESULT counts [limit_counts [read [open worst.txt]] [read [open every.txt]] slow]"\n'
    return openroad(name, body, session=False, files={"worst.txt": worst, "every.txt": every})


def test_limit_counts_from_written_reports():
    found = results(limit_counts("counts", WORST.format(slew="VIOLATED", fanout="VIOLATED"), EVERY))
    assert found == {"counts": "slew 2 capacitance 0 fanout 1"}


@pytest.mark.parametrize("worst, every, words", [
    ("", "", "no max slew limit reported"),
    (WORST.split("max capacitance")[0].format(slew="VIOLATED", fanout="VIOLATED"), EVERY,
     "no max capacitance limit reported"),
    (WORST.format(slew="MET", fanout="VIOLATED"), EVERY, "max slew at the slow corner: worst pin and violators disagree"),
    (WORST.format(slew="VIOLATED", fanout="VIOLATED"), "", "worst pin and violators disagree"),
    (WORST.format(slew="VIOLATED", fanout="VIOLATED"), EVERY.replace("-0.61 (VIOLATED)", "0.61 (MET)"),
     "a met max slew check among the violators"),
    (WORST.format(slew="VIOLATED", fanout="VIOLATED"), "drive/X  1.49  4.97  -3.48 (VIOLATED)\n" + EVERY,
     "limit report row outside a section"),
], ids=["empty", "no_capacitance", "worst_met", "no_violators", "met_violator", "row_outside"])
def test_garbled_limit_reports(worst, every, words):
    stopped(limit_counts("garbled_counts", worst, every), words)
