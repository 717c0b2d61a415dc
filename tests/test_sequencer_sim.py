import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_sim"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer_sim  # noqa: E402
from sequencer_sim import SimulationError  # noqa: E402

NAMES = ["failures", "reads_checked", "first_misread_edge"]
GOOD = """fail edge=243 refresh of row 0 where row 15 is next
fail edge=244 row 15 not refreshed within 241 cycles
failures = 2
reads_checked = 1248
first_misread_edge = -1
done
"""


# figures
def test_figures_of_a_finished_run():
    assert sequencer_sim.figures(GOOD, NAMES) == {"failures": 2, "reads_checked": 1248, "first_misread_edge": -1}


def test_failure_lines():
    assert sequencer_sim.failure_lines(GOOD) == GOOD.splitlines()[:2]
    assert sequencer_sim.failure_lines("3 more failures not printed\nfailures = 43\n") == ["3 more failures not printed"]


def test_missing_figure_fails():
    text = GOOD.replace("failures = 2\n", "")
    with pytest.raises(SimulationError, match="no line for failures"):
        sequencer_sim.figures(text, NAMES)


@pytest.mark.parametrize("line", ["failures = ?", "failures = 1.5", "failures = ", "failures =2x"])
def test_garbled_figure_fails(line):
    text = GOOD.replace("failures = 2", line)
    with pytest.raises(SimulationError, match="failures"):
        sequencer_sim.figures(text, NAMES)


def test_run_without_done_line_fails():
    with pytest.raises(SimulationError, match="done"):
        sequencer_sim.figures(GOOD.replace("done\n", ""), NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        sequencer_sim.figures(GOOD.replace("done", "failures = 0\ndone"), NAMES)


def test_figure_after_done_is_not_read():
    text = GOOD.replace("reads_checked = 1248\n", "") + "reads_checked = 5\n"
    with pytest.raises(SimulationError, match="no line for reads_checked"):
        sequencer_sim.figures(text, NAMES)


def test_empty_output_fails():
    with pytest.raises(SimulationError):
        sequencer_sim.figures("", NAMES)


# tools
def test_compile_error_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    source = CASES / "broken.sv"
    source.write_text("module broken;\n  initial begin\n    $display(\"done\")\n  end\nendmodule\n")
    with pytest.raises(SimulationError, match="iverilog"):
        sequencer_sim.compile_testbench(CASES, "broken", [source])


def test_fatal_in_the_testbench_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    source = CASES / "fatal.sv"
    source.write_text("module fatal;\n  initial begin\n    $display(\"failures = 0\");\n"
                      "    $display(\"done\");\n    $fatal(1, \"stop\");\n  end\nendmodule\n")
    program, _ = sequencer_sim.compile_testbench(CASES, "fatal", [source])
    with pytest.raises(SimulationError, match="vvp"):
        sequencer_sim.simulate(program, CASES, {}, "fatal")


def test_missing_simulator_fails(monkeypatch):
    CASES.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(sequencer_sim, "IVERILOG", "nokit-iverilog")
    with pytest.raises(FileNotFoundError):
        sequencer_sim.compile_testbench(CASES, "broken", [CASES / "broken.sv"])


# kit cells and clock gates
def test_missing_kit_models_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        sequencer_sim.kit_cells()
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        sequencer_sim.clock_gates()


def test_kit_clock_gates_and_their_enables():
    cells = sequencer_sim.clock_gate_cells()
    assert cells["sky130_fd_sc_hd__dlclkp_1"] == ["GATE"]
    assert cells["sky130_fd_sc_hd__sdlclkp_4"] == ["GATE", "SCE"]
    assert "sky130_fd_sc_hd__dfxtp_1" not in cells


def gate_source(body):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "gates.sv"
    path.write_text(f"module gates (input logic clk, a, b);\n{body}endmodule\n")
    return path


def test_every_clock_gate_is_found():
    path = gate_source("    // sky130_fd_sc_hd__dlclkp_1 in a comment is no gate\n"
                       "    sky130_fd_sc_hd__dlclkp_1 first (.GATE(a), .CLK(clk), .GCLK());\n"
                       "    sky130_fd_sc_hd__sdlclkp_2 second(.SCE(b), .GATE(a), .CLK(clk), .GCLK());\n"
                       "    sky130_fd_sc_hd__and2_1 other (.A(a), .B(b), .X());\n")
    assert sequencer_sim.clock_gates(path) == [("first", "sky130_fd_sc_hd__dlclkp_1", ["GATE"]),
                                               ("second", "sky130_fd_sc_hd__sdlclkp_2", ["GATE", "SCE"])]


def test_clock_gate_in_an_unread_form_fails():
    path = gate_source("    sky130_fd_sc_hd__dlclkp_1 first (.GATE(a), .CLK(clk), .GCLK());\n"
                       "    sky130_fd_sc_hd__dlclkp_1 \\second  (.GATE(b), .CLK(clk), .GCLK());\n")
    with pytest.raises(SimulationError, match="2 times, but only 1"):
        sequencer_sim.clock_gates(path)


def test_the_sequencer_has_its_clock_gate():
    assert sequencer_sim.clock_gates() == [("write_data_gate", "sky130_fd_sc_hd__dlclkp_1", ["GATE"])]
