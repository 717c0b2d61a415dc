#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import edram_params  # noqa: E402
import sequencer_sim  # noqa: E402

TESTBENCH = sequencer_sim.TESTBENCHES / "sequencer_tb.sv"
TOP = "sequencer_tb"
PERIOD_US = 0.02

TRAFFIC = {"seed": 20261225, "cycles": 4000, "resets": 18}

FIGURES = [
    "failures", "reads_checked", "misread_words", "first_misread_edge", "requests", "refreshes", "held_cycles",
    "idle_cycles", "resets", "release_phases_covered", "longest_reset_cycles", "shortest_reset_cycles",
    "reads_after_reset", "requests_in_reset", "held_into_reset", "reads_after_refresh", "same_row_pairs",
    "longest_refresh_gap_cycles", "edges",
]


def run(params, workdir, plusargs, rtl=sequencer_sim.RTL, name="sequencer"):
    """The testbench's figures, its failure lines and the CPU seconds of Icarus, around one RTL file."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    edram_params.write_params(workdir / "edram_params.svh", params)
    sources = [TESTBENCH, sequencer_sim.MODEL, *sequencer_sim.rtl_sources(rtl)]
    program, compile_s = sequencer_sim.compile_testbench(workdir, TOP, sources, name, sequencer_sim.KIT_DEFINES)
    text, simulate_s = sequencer_sim.simulate(program, workdir, plusargs, name)
    values = sequencer_sim.figures(text, FIGURES)
    values["longest_refresh_gap_us"] = values["longest_refresh_gap_cycles"] * PERIOD_US
    if values["first_misread_edge"] >= 0:
        values["first_misread_us"] = values["first_misread_edge"] * PERIOD_US
    return values, sequencer_sim.failure_lines(text), compile_s + simulate_s


def report(values, failures, prefix=""):
    for line in failures:
        print(f"{prefix}{line}")
    for name, value in values.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="refresh sequencer around the macro model, self-checking")
    parser.add_argument("--params", help="parameter set as JSON in place of a characterisation at $SIGNOFF_CORNER")
    parser.add_argument("--workdir", help="folder of the run (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if args.params:
        params = json.loads(pathlib.Path(args.params).read_text())
        workdir = pathlib.Path(args.workdir or "build/sequencer_bench")
        spice_s = 0.0
    else:
        import characterisation
        corner = characterisation.Corner.from_env(args.workdir)
        os.environ.setdefault("ROOT", str(ROOT))
        params = characterisation.characterise(corner)
        workdir = corner.folder
        (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        spice_s = corner.cpu_seconds

    values, failures, icarus_s = run(params, workdir, TRAFFIC)
    (workdir / "cpu_seconds.txt").write_text(f"{spice_s + icarus_s:.2f}\n")
    values["icarus_cpu_s"] = icarus_s
    report(values, failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
