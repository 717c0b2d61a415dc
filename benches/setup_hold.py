#!/usr/bin/env python3
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import measure  # noqa: E402
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
NS = 1e-9
PERIOD_NS = stimulus.PERIOD_NS
EDGE_NS = stimulus.EDGE_NS
SETTLED = 0.1
RANGE_NS = 3.0
STEPS = 8
END_BEFORE_EDGE_NS = 0.5

CONTROL = {"ce": "xcore.xctl.cer", "we": "xcore.xctl.wer", "ref": "xcore.xctl.refr"}
ADDRESS = {f"a{bit}": f"xcore.ra{bit}" for bit in range(4)}
DATA = {f"d{bit}": f"xcore.dr{bit}" for bit in range(16)}
REGISTERS = {**CONTROL, **ADDRESS, **DATA}
PINS = list(REGISTERS)


@dataclass(frozen=True)
class Trial:
    kind: str
    edge: str
    cycle: int


# cycle 0 loads a 0 into every register, then each later cycle tests one edge of the data
TRIALS = [Trial("setup", "rise", 1), Trial("hold", "fall", 2), Trial("hold", "rise", 3), Trial("setup", "fall", 4)]
CYCLES = 5


def change_ns(trial, offset_ns):
    """Midpoint of the data edge: before the clock by the offset for setup, after it for hold."""
    sign = -1.0 if trial.kind == "setup" else 1.0
    return stimulus.edge_ns(trial.cycle) + sign * offset_ns


def level_before(trial):
    return 0 if trial.edge == "rise" else 1


def wanted(trial):
    """The value the register must hold after the edge: the new one for setup, the old one for hold."""
    new = 1 - level_before(trial)
    return new if trial.kind == "setup" else 1 - new


def settled_bit(volts, vdd):
    if not (math.isfinite(volts) and vdd > 0):
        raise ValueError(f"level {volts!r} against a supply of {vdd!r} is not a number")
    if volts <= SETTLED * vdd:
        return 0
    if volts >= (1 - SETTLED) * vdd:
        return 1
    return None


def trace(times, volts):
    times, volts = numpy.asarray(times, dtype=float), numpy.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 2:
        raise ValueError("a trace needs at least two points and one level for each time")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(volts))):
        raise ValueError("a trace holds a value that is not a number")
    if numpy.any(numpy.diff(times) <= 0):
        raise ValueError("the time of a trace does not increase")
    return times, volts


def crossings(times, volts, level, start, end):
    """Times inside (start, end) at which the trace crosses the level; a point on the level counts once."""
    times, volts = trace(times, volts)
    above = volts >= level
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    span = volts[edges + 1] - volts[edges]
    found = times[edges] + (level - volts[edges]) * (times[edges + 1] - times[edges]) / span
    return [float(t) for t in found if start < t < end]


def captured(times, volts, start, end, want, vdd):
    """True when the register settles on the wanted value by the end of the cycle and moves at most once.

    A register that starts the cycle on the wanted value must not cross mid-supply at all, since
    a glitch on a register output reaches the decoder and the phase logic in the same cycle.
    """
    if want not in (0, 1):
        raise ValueError(f"wanted value {want!r} is not a bit")
    times, volts = trace(times, volts)
    if times[0] > start or times[-1] < end or end <= start:
        raise ValueError(f"the trace does not span {start:g} to {end:g} s")
    first = settled_bit(float(numpy.interp(start, times, volts)), vdd)
    if first is None:
        raise ValueError(f"the register is not settled at {start:g} s, at the start of the cycle")
    moves = len(crossings(times, volts, vdd / 2, start, end))
    return settled_bit(float(numpy.interp(end, times, volts)), vdd) == want and moves == int(first != want)


@dataclass
class Search:
    """Bisection between an offset that fails and one that passes, by a fixed count of steps."""

    failing: float
    passing: float
    measured: dict = field(default_factory=dict)

    def next_offset(self):
        return 0.5 * (self.failing + self.passing)

    def record(self, offset, passed):
        if passed:
            self.passing = offset
        else:
            self.failing = offset


def pwl(points):
    return " ".join(f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in points)


def pin_points(offsets):
    """Source corners of one pin for the offsets of its four trials, starting low."""
    points = [(0.0, 0)]
    for trial in TRIALS:
        middle = change_ns(trial, offsets[trial])
        level = 1 - level_before(trial)
        points += [(middle - EDGE_NS / 2, 1 - level), (middle + EDGE_NS / 2, level)]
    return points


def clock_points():
    points = [(0.0, 0)]
    for cycle in range(CYCLES):
        rise = stimulus.edge_ns(cycle) - EDGE_NS / 2
        fall = rise + PERIOD_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def stop_ns():
    return stimulus.edge_ns(CYCLES)


def probes():
    return ["v(clk)"] + [f"v({pin})" for pin in PINS] + [f"v({node})" for node in REGISTERS.values()]


def deck_text(offsets, header, netlist):
    lines = ["setup and hold of the input registers of the macro",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'netlist' / 'edram_core.spice'}",
             f".include {ROOT / 'netlist' / 'edram_column.spice'}",
             f".include {ROOT / 'benches' / 'bench_load.spice'}", ""]

    # supply and reference
    lines += ["vsup vdd 0 {vdd}", "vref_src vref_in 0 {vref}", "rvref vref_in vref 1k", ""]

    # clock and inputs
    lines.append(f"vclk clk_src 0 pwl({pwl(clock_points())})")
    lines.append("rclk clk_src clk 200")
    for pin in PINS:
        lines.append(f"vin_{pin} {pin}_src 0 pwl({pwl(pin_points(offsets[pin]))})")
        lines.append(f"rin_{pin} {pin}_src {pin} {stimulus.SOURCE_OHMS}")
    lines.append("")

    # core and the next stage on every q
    data = " ".join(f"d{bit}" for bit in range(16))
    outputs = " ".join(f"q{bit}" for bit in range(16))
    lines.append(f"xcore clk ce we ref a0 a1 a2 a3 {data} {outputs} vref vdd 0 edram_core")
    lines += [f"xload{bit} q{bit} vdd 0 bench_load" for bit in range(16)]
    saved = " ".join(probes())
    lines += ["", ".control", "set num_threads=1", f"save {saved}", f"tran 0.1n {stop_ns():.1f}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|no such vector|undefined parameter|is not a valid")


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu_seconds = 0.0
        self.count = 0

    def run(self, offsets):
        place = self.folder / f"step{self.count}"
        self.count += 1
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(deck_text(offsets, self.header, self.netlist))
        code, cpu_seconds, text = measure.run_ngspice(place)
        self.cpu_seconds += cpu_seconds
        if code != 0 or NGSPICE_ERROR.search(text):
            found = NGSPICE_ERROR.search(text)
            raise RuntimeError(f"ngspice failed in {place} (exit {code}): "
                               f"{found.group(0) if found else 'see ngspice.log'}")
        return measure.read_waves(place / "waves.txt")


def clock_edge(waves, cycle, vdd):
    edge = stimulus.edge_ns(cycle) * NS
    t = measure.crossing(waves, "v(clk)", vdd / 2, "rise", edge - 1 * NS, edge + 1 * NS)
    if t is None:
        raise RuntimeError(f"no clock edge at the pin in cycle {cycle}")
    return t


def pin_offset(waves, pin, trial, offset, vdd):
    """The offset as the pins see it, from the clock's crossing to the data's."""
    middle = change_ns(trial, offset) * NS
    t = measure.crossing(waves, f"v({pin})", vdd / 2, trial.edge, middle - 1 * NS, middle + 1 * NS)
    if t is None:
        raise RuntimeError(f"{pin} never crossed mid-supply near {middle / NS:.3f} ns")
    clock = clock_edge(waves, trial.cycle, vdd)
    return ((clock - t) if trial.kind == "setup" else (t - clock)) / NS


def judge(waves, pin, trial, vdd):
    start = (stimulus.edge_ns(trial.cycle) - END_BEFORE_EDGE_NS) * NS
    end = (stimulus.edge_ns(trial.cycle + 1) - END_BEFORE_EDGE_NS) * NS
    node = f"v({REGISTERS[pin]})"
    return captured(waves.time, waves[node], start, end, wanted(trial), vdd)


def loaded_zero(waves, vdd):
    end = (stimulus.edge_ns(1) - END_BEFORE_EDGE_NS) * NS
    for pin, node in REGISTERS.items():
        if settled_bit(measure.value_at(waves, f"v({node})", end), vdd) != 0:
            raise RuntimeError(f"the register of {pin} did not load 0 in the first cycle")


def search(runner, steps=STEPS, range_ns=RANGE_NS):
    searches = {(pin, trial): Search(-range_ns, range_ns) for pin in PINS for trial in TRIALS}

    # both ends first, so that every result lies inside a verified bracket
    for offset, want in ((range_ns, True), (-range_ns, False)):
        waves = runner.run({pin: {trial: offset for trial in TRIALS} for pin in PINS})
        loaded_zero(waves, runner.vdd)
        for (pin, trial), found in searches.items():
            if judge(waves, pin, trial, runner.vdd) != want:
                raise RuntimeError(f"{trial.kind} of {pin} on a {trial.edge} {'fails' if want else 'passes'} "
                                   f"at {offset:+.2f} ns, outside the searched range")
            if want:
                found.measured[offset] = pin_offset(waves, pin, trial, offset, runner.vdd)

    for _ in range(steps):
        offsets = {pin: {trial: searches[pin, trial].next_offset() for trial in TRIALS} for pin in PINS}
        waves = runner.run(offsets)
        loaded_zero(waves, runner.vdd)
        for (pin, trial), found in searches.items():
            offset = offsets[pin][trial]
            passed = judge(waves, pin, trial, runner.vdd)
            found.record(offset, passed)
            if passed:
                found.measured[offset] = pin_offset(waves, pin, trial, offset, runner.vdd)
    return searches


def results(searches):
    """Setup and hold of each pin, the worse of its two data edges, at the pins."""
    figures = {}
    for (pin, trial), found in searches.items():
        name = f"{trial.kind}_ns_{pin}"
        value = found.measured[found.passing]
        figures[name] = max(figures.get(name, -math.inf), value)
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    try:
        figures = results(search(runner))
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{runner.cpu_seconds:.2f}\n")
    for kind in ("setup", "hold"):
        for pin in PINS:
            measure.emit(f"{kind}_ns_{pin}", figures[f"{kind}_ns_{pin}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
