#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sequencer_sim  # noqa: E402

TESTBENCH = sequencer_sim.TESTBENCHES / "sequencer_reset_tb.sv"
TOP = "sequencer_reset_tb"
SEED = 1225
EXPECTED_GATES = ["write_data_gate"]
FIGURES = [
    "unknown_output_bits", "unknown_enables", "samples", "output_bits_checked", "clock_gate_enables", "enable_checks",
    "edges", "refresh_slots", "writes", "reads", "warm_resets",
]


def write_gate_checks(workdir, rtl):
    """The include that checks every enable pin of every clock gate in the RTL; the number of pins."""
    gates = sequencer_sim.clock_gates(rtl)
    found = {instance for instance, _, _ in gates}
    missing = [name for name in EXPECTED_GATES if name not in found]
    if missing:
        raise sequencer_sim.SimulationError(f"{rtl} has no clock gate named {', '.join(missing)}")

    checks = [f'    check_enable("{instance}.{pin}", sequencer.{instance}.{pin});'
              for instance, _, pins in gates for pin in pins]
    lines = [f"localparam integer clock_gate_enables = {len(checks)};", "", "always @(posedge clk) begin",
             *checks, "end"]
    (workdir / "clock_gates.svh").write_text("\n".join(lines) + "\n")
    return len(checks)


def check_coverage(values, enable_pins):
    """Fail a run that did not reach what the test is for."""
    for name in ("samples", "refresh_slots", "writes", "reads", "warm_resets", "enable_checks"):
        if values[name] <= 0:
            raise sequencer_sim.SimulationError(f"the reset test ran with {name} = {values[name]}")
    if values["clock_gate_enables"] != enable_pins:
        raise sequencer_sim.SimulationError(f"the testbench checked {values['clock_gate_enables']} clock gate "
                                            f"enables, the RTL has {enable_pins}")
    if values["enable_checks"] != enable_pins * values["edges"]:
        raise sequencer_sim.SimulationError(f"{values['enable_checks']} enable checks in {values['edges']} edges "
                                            f"on {enable_pins} enables")


def run(workdir, rtl=sequencer_sim.RTL):
    """The reset test's figures and the CPU seconds of Icarus. unknown_outputs is the sum of the unknown
    output bits and the unknown clock gate enables."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    enable_pins = write_gate_checks(workdir, rtl)
    program, compile_s = sequencer_sim.compile_testbench(workdir, TOP, [TESTBENCH, *sequencer_sim.rtl_sources(rtl)],
                                                         "sequencer_reset", sequencer_sim.KIT_DEFINES)
    text, simulate_s = sequencer_sim.simulate(program, workdir, {"seed": SEED}, "sequencer_reset")
    values = sequencer_sim.figures(text, FIGURES)
    check_coverage(values, enable_pins)
    values = {"unknown_outputs": values["unknown_output_bits"] + values["unknown_enables"], **values}
    return values, compile_s + simulate_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="outputs and clock gate enables of the refresh sequencer "
                                                 "from unknown inputs through both resets")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"), help="folder of the run")
    args = parser.parse_args(argv)
    if not args.workdir:
        raise SystemExit("SIGNOFF_DIR is not set and no --workdir was given")
    workdir = pathlib.Path(args.workdir).resolve()

    values, cpu_s = run(workdir)
    (workdir / "cpu_seconds.txt").write_text(f"{cpu_s:.2f}\n")
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"icarus_cpu_s = {cpu_s:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
