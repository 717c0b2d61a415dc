#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot two read cycles of column 0 from a read_access run")
    parser.add_argument("waves", help="waves.txt of a read_access run")
    parser.add_argument("--title", required=True, help="the run that made the waves")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent / "read_cycle.png"))
    parser.add_argument("--start-ns", type=float, default=68.0)
    parser.add_argument("--stop-ns", type=float, default=112.0)
    args = parser.parse_args()

    waves = measure.read_waves(args.waves)
    window = (waves.time >= args.start_ns * 1e-9) & (waves.time <= args.stop_ns * 1e-9)
    time_ns = waves.time[window] * 1e9
    traces = [
        ("v(clk)", "CLK"), ("v(xcore.pre_b)", "PRE_B"), ("v(xcore.sae)", "SAE"),
        ("v(xcore.xcol0.rbl)", "RBL, column 0"), ("v(vref)", "VREF"), ("v(q0)", "Q0"),
    ]

    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 7))
    for axis, (name, label) in zip(axes, traces):
        axis.plot(time_ns, waves[name][window], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.1, 2.0)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
