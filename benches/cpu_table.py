#!/usr/bin/env python3
import argparse
import pathlib
import sys


def bench_minutes(spec):
    """CPU minutes and run count of every bench folder under a sign-off run's spec folder."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench} holds no run, so the bench's cpu time is unknown")
        seconds = []
        for run in runs:
            record = run / "cpu_seconds.txt"
            if not record.exists():
                raise FileNotFoundError(f"{record} is missing, so the run's cpu time is unknown")
            seconds.append(float(record.read_text()))
        table[bench.name] = (len(runs), sum(seconds) / 60)
    if not table:
        raise ValueError(f"no bench runs under {spec}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="cpu minutes of a sign-off run, from each run's record")
    parser.add_argument("out", help="the run's folder, such as build/signoff/edram")
    args = parser.parse_args(argv)
    table = bench_minutes(pathlib.Path(args.out) / "spec")
    print("| bench | runs | CPU minutes |")
    print("|---|---|---|")
    for bench, (runs, minutes) in table.items():
        print(f"| {bench} | {runs} | {minutes:.1f} |")
    total = sum(minutes for _, minutes in table.values())
    print(f"| total | {sum(runs for runs, _ in table.values())} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
