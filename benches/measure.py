import argparse
import math
import os
import numbers
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass
class Waves:
    path: str
    names: list
    columns: dict

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise KeyError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.columns[name]


def run_tool(command, folder, log):
    """Run a tool in a folder with its output in log; its exit code, CPU seconds and log text."""
    folder = Path(folder)
    with open(folder / log, "w") as out:
        child = subprocess.Popen([str(part) for part in command], cwd=folder, stdout=out,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, (folder / log).read_text(errors="replace")


def run_ngspice(folder, deck="deck.sp", log="ngspice.log"):
    """Run ngspice in batch on a deck in its folder; its exit code, CPU seconds and log text."""
    return run_tool(["ngspice", "-b", deck], folder, log)


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waves file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1].split()
    if names[0] != "time":
        raise ValueError(f"{path}: header starts with {names[0]!r}, not 'time' (is wr_vecnames set?)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: repeated column {', '.join(repeated)} (is wr_singlescale set?)")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")
    for number, line in rows:
        if len(line.split()) != len(names):
            raise ValueError(f"{path}:{number}: {len(line.split())} fields, header has {len(names)}")

    try:
        data = np.loadtxt([line for _, line in rows], comments=None, ndmin=2)
    except ValueError as error:
        for number, line in rows:
            try:
                list(map(float, line.split()))
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsable number in {line.strip()!r}") from None
        raise ValueError(f"{path}: {error}") from None
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise ValueError(f"{path}:{rows[int(np.argmin(finite))][0]}: value is not a finite number")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{rows[row][0]}: time does not increase ({data[row, 0]:.10g} s after {data[row - 1, 0]:.10g} s)")

    return Waves(str(path), names, {name: data[:, column] for column, name in enumerate(names)})


def _check_time(waves, t, what="time"):
    start, stop = waves.time[0], waves.time[-1]
    if not math.isfinite(t) or t < start or t > stop:
        raise ValueError(f"{waves.path}: {what} {t:g} s is outside the run ({start:g} to {stop:g} s)")


def value_at(waves, name, t):
    signal = waves[name]
    _check_time(waves, t)
    return float(np.interp(t, waves.time, signal))


def crossing(waves, name, level, direction, after, before=None):
    if not math.isfinite(level):
        raise ValueError(f"crossing level {level!r} is not a finite number")
    signal = waves[name] - level
    time = waves.time
    _check_time(waves, after, "window start")
    if before is not None:
        _check_time(waves, before, "window end")
        if before <= after:
            raise ValueError(f"{waves.path}: window {after:g} to {before:g} s is empty")

    # a sample exactly on the level counts as reached, so a segment ending there is a crossing
    if direction == "rise":
        edges = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    elif direction == "fall":
        edges = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
    else:
        raise ValueError(f"direction {direction!r} is neither 'rise' nor 'fall'")

    span = signal[edges + 1] - signal[edges]
    times = time[edges] - signal[edges] * (time[edges + 1] - time[edges]) / span
    times = times[times > after]
    if before is not None:
        times = times[times < before]
    return float(times[0]) if times.size else None


def average(waves, name, t_start, t_stop):
    signal = waves[name]
    time = waves.time
    _check_time(waves, t_start, "window start")
    _check_time(waves, t_stop, "window end")
    if t_stop <= t_start:
        raise ValueError(f"{waves.path}: window {t_start:g} to {t_stop:g} s is empty")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (t_stop - t_start))


def _bus(waves, names, t, vdd):
    if not names:
        raise ValueError("empty bus")
    if not vdd > 0:
        raise ValueError(f"vdd {vdd!r} is not a positive voltage")
    return [value_at(waves, name, t) for name in names]


def word_at(waves, names, t, vdd):
    return sum(1 << bit for bit, volts in enumerate(_bus(waves, names, t, vdd)) if volts > vdd / 2)


def unresolved_bits(waves, names, t, vdd):
    return [bit for bit, volts in enumerate(_bus(waves, names, t, vdd)) if 0.3 * vdd <= volts <= 0.7 * vdd]


def count_correct(expected, got, width=16):
    for word in (expected, got):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word < 1 << width:
            raise ValueError(f"{word!r} is not a {width}-bit word")
    return width - bin(int(expected) ^ int(got)).count("1")


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    for value, label in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"{label}: value {value!r} is not a number")
    return min(values, key=lambda pair: pair[0])


def emit(name, value):
    if not re.fullmatch(r"[A-Za-z_]\w*", str(name)):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    if isinstance(value, numbers.Integral):
        text = str(int(value))
    elif math.isfinite(value):
        text = repr(float(value))
    else:
        raise ValueError(f"{name}: {value!r} is not a finite number")
    print(f"{name} = {text}", flush=True)


def bench_waves(argv, description, benches):
    """The bench named on the command line, its waves and its supply, by default from the sign-off run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--waves", help="default: waves.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    waves_path = args.waves or os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    return args.bench, read_waves(waves_path), vdd

