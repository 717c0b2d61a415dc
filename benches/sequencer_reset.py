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
FIGURES = ["unknown_outputs", "samples", "output_bits_checked", "refresh_slots", "writes", "reads"]


def run(workdir, rtl=sequencer_sim.RTL):
    """The reset test's figures and the CPU seconds of Icarus."""
    program, compile_s = sequencer_sim.compile_testbench(workdir, TOP, [TESTBENCH, rtl], "sequencer_reset")
    text, simulate_s = sequencer_sim.simulate(program, workdir, {"seed": SEED}, "sequencer_reset")
    values = sequencer_sim.figures(text, FIGURES)

    # a test that never reached a refresh slot or a request has not checked what it is for
    for name in ("samples", "refresh_slots", "writes", "reads"):
        if values[name] <= 0:
            raise sequencer_sim.SimulationError(f"the reset test ran with {name} = {values[name]}")
    return values, compile_s + simulate_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="outputs of the refresh sequencer after one reset edge")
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
