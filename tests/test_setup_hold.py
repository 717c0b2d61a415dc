import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "setup_hold.py"
sys.path.insert(0, str(ROOT / "benches"))

import setup_hold  # noqa: E402
from setup_hold import Trial  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VDD = 1.8
STEP_NS = 2 * setup_hold.RANGE_NS / 2 ** setup_hold.STEPS

# A register model in place of ngspice: it samples its pin at the clock pin's rise plus the
# insertion delay, and glitches to mid-supply and back when the data moves inside its window.
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

deck = open("deck.sp").read()
mode = os.environ.get("FAKE_MODE", "")
if mode == "crash":
    print("Error: the fake simulator aborted")
    sys.exit(1)

header = re.search(r"(?m)^\.include (\S*header\S*)$", deck).group(1)
vdd = float(re.search(r"\.param vdd=(\S+)", open(header).read()).group(1))
insertion = float(os.environ.get("FAKE_INSERTION_NS", "0.8"))
window = {"rise": (0.25, 0.15), "fall": (0.25, 0.15)}
extra = {}
for item in filter(None, os.environ.get("FAKE_EXTRA", "").split(",")):
    pin, kind, edge, ns = item.split(":")
    extra[pin, kind, edge] = float(ns)

sources = {}
for name, points in re.findall(r"(?m)^v\w* (\w+)_src 0 pwl\((.*)\)$", deck):
    fields = points.split()
    times = [float(t.rstrip("n")) for t in fields[::2]]
    levels = [vdd if level == "{vdd}" else float(level) for level in fields[1::2]]
    sources[name] = (np.array(times), np.array(levels))
saved = re.search(r"(?m)^wrdata waves.txt (.*)$", deck).group(1).split()
stop = float(re.search(r"(?m)^tran \S+ (\S+)n$", deck).group(1))

grid = set(np.round(np.arange(0.0, stop + 1e-9, 0.1), 4))
for times, _ in sources.values():
    grid.update(np.round(times, 4))
time = np.array(sorted(t for t in grid if t <= stop))


def wave(name):
    times, levels = sources[name]
    return np.interp(time, times, levels)


def mid_crossings(name):
    times, levels = sources[name]
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append((t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


clock = [t for t, edge in mid_crossings("clk") if edge == "rise"]
columns = {"v(clk)": np.zeros_like(time) if mode == "no_clock_at_pin" else wave("clk")}
for name in sources:
    if name != "clk":
        columns[f"v({name})"] = wave(name)

points = []
for node, pin in zip(saved[1 + (len(saved) - 1) // 2:], saved[1:1 + (len(saved) - 1) // 2]):
    pin = pin[2:-1]
    level = vdd
    corners = [(0.0, level)]
    for edge in clock:
        sample = edge + insertion
        inside = False
        for moved, direction in mid_crossings(pin):
            setup, hold = window[direction]
            setup += extra.get((pin, "setup", direction), 0.0)
            hold += extra.get((pin, "hold", direction), 0.0)
            inside = inside or sample - setup <= moved <= sample + hold
        if inside:
            corners += [(sample + 0.2, level), (sample + 0.3, vdd / 2), (sample + 0.4, level)]
        else:
            after = vdd if np.interp(sample, *sources[pin]) > vdd / 2 else 0.0
            corners += [(sample + 0.2, level), (sample + 0.4, after)]
            level = after
    corners.append((stop, level))
    times, levels = zip(*corners)
    columns[node] = np.interp(time, times, levels)

lines = [" ".join(["time"] + saved)]
for k, t in enumerate(time):
    lines.append(" ".join([f"{t * 1e-9:.12e}"] + [f"{columns[name][k]:.6e}" for name in saved]))
if mode == "garbled":
    lines[40] = lines[40].replace("e", "x", 3)
open("waves.txt", "w").write("\n".join(lines) + "\n")
print("fake ngspice done")
'''


def fake_environment(name, **settings):
    folder = CASES / f"setup_hold_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bin").mkdir(parents=True)
    simulator = folder / "bin" / "ngspice"
    simulator.write_text(FAKE_NGSPICE.replace("#!/usr/bin/env python3", f"#!{sys.executable}", 1))
    simulator.chmod(0o755)
    (folder / "header.spice").write_text(f".param vdd={VDD}\n.param vref=1.5\n")
    (folder / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{folder / 'bin'}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(VDD), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), OPENBLAS_NUM_THREADS="1")
    env.update({f"FAKE_{key.upper()}": str(value) for key, value in settings.items()})
    return folder, env


def run_script(name, **settings):
    folder, env = fake_environment(name, **settings)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=300, env=env, cwd=ROOT)
    return folder, done


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"([A-Za-z_]\w*) = ({NUMBER})", line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


# tests and offsets

def test_each_test_moves_the_data_on_its_own_side_of_the_edge():
    assert setup_hold.change_ns(Trial("setup", "rise", 1), 0.3) == pytest.approx(29.7)
    assert setup_hold.change_ns(Trial("hold", "fall", 2), 0.3) == pytest.approx(50.3)
    assert [setup_hold.wanted(test) for test in setup_hold.TRIALS] == [1, 1, 0, 0]
    assert [setup_hold.level_before(test) for test in setup_hold.TRIALS] == [0, 1, 0, 1]


def test_pin_points_cross_at_the_offsets():
    offsets = {test: 0.4 for test in setup_hold.TRIALS}
    times, levels = zip(*setup_hold.pin_points(offsets))
    assert np.all(np.diff(times) > 0)
    middles = [0.5 * (times[k] + times[k + 1]) for k in range(len(levels) - 1) if levels[k] != levels[k + 1]]
    assert middles == pytest.approx([29.6, 50.4, 70.4, 89.6])


# register judgement

def register(corners):
    times, volts = zip(*corners)
    time = np.linspace(0.0, 40e-9, 801)
    return time, np.interp(time, np.array(times) * 1e-9, volts)


@pytest.mark.parametrize("corners, want, passed", [
    ([(0, 0), (11, 0), (11.3, VDD), (40, VDD)], 1, True),
    ([(0, 0), (11, 0), (11.3, VDD), (40, VDD)], 0, False),
    ([(0, VDD), (11, VDD), (11.2, 0.5), (11.4, VDD), (40, VDD)], 1, False),
    ([(0, VDD), (11, VDD), (11.2, 1.2), (11.4, VDD), (40, VDD)], 1, True),
    ([(0, 0), (11, 0), (11.3, 0.9), (40, 0.9)], 1, False),
    ([(0, 0), (11, 0), (29.0, 0.0), (29.3, VDD), (40, VDD)], 1, False),
], ids=["captured", "wrong_value", "glitch", "dip_above_mid", "unsettled", "after_the_cycle"])
def test_captured(corners, want, passed):
    time, volts = register(corners)
    assert setup_hold.captured(time, volts, 9.5e-9, 29.0e-9, want, VDD) is passed


def test_captured_refuses_garbled_traces():
    time, volts = register([(0, 0), (11, 0), (11.3, VDD), (40, VDD)])
    broken = volts.copy()
    broken[300] = math.nan
    with pytest.raises(ValueError, match="not a number"):
        setup_hold.captured(time, broken, 9.5e-9, 29e-9, 1, VDD)
    backwards = time.copy()
    backwards[300] = backwards[299]
    with pytest.raises(ValueError, match="does not increase"):
        setup_hold.captured(backwards, volts, 9.5e-9, 29e-9, 1, VDD)
    with pytest.raises(ValueError, match="does not span"):
        setup_hold.captured(time, volts, 9.5e-9, 45e-9, 1, VDD)
    with pytest.raises(ValueError, match="not a bit"):
        setup_hold.captured(time, volts, 9.5e-9, 29e-9, 2, VDD)
    with pytest.raises(ValueError, match="not settled"):
        setup_hold.captured(time, volts, 11.15e-9, 29e-9, 1, VDD)
    with pytest.raises(ValueError):
        setup_hold.captured(time[:10], volts, 0, 1e-10, 1, VDD)


def test_search_bisects_by_count_to_the_passing_side():
    found = setup_hold.Search(-3.0, 3.0)
    for _ in range(8):
        offset = found.next_offset()
        found.record(offset, offset >= 0.37)
    assert 0.37 <= found.passing <= 0.37 + STEP_NS
    assert found.failing < 0.37 and found.passing - found.failing == pytest.approx(STEP_NS)


# whole script on the register model

def test_known_setup_and_hold():
    folder, done = run_script("known", extra="d7:setup:fall:0.4,we:hold:rise:0.3")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert len(found) == 2 * len(setup_hold.PINS)
    assert list(found)[:2] == ["setup_ns_ce", "setup_ns_we"]
    for pin in setup_hold.PINS:
        setup = -0.55 + (0.4 if pin == "d7" else 0.0)
        hold = 0.95 + (0.3 if pin == "we" else 0.0)
        assert setup <= found[f"setup_ns_{pin}"] <= setup + STEP_NS, pin
        assert hold <= found[f"hold_ns_{pin}"] <= hold + STEP_NS, pin
    assert float((folder / "cpu_seconds.txt").read_text()) >= 0
    assert len(list(folder.glob("step*/deck.sp"))) == 2 + setup_hold.STEPS


def test_deck_includes_the_core_and_one_thread():
    folder, done = run_script("deck")
    assert done.returncode == 0, done.stderr
    deck = (folder / "step0" / "deck.sp").read_text()
    for name in ("header.spice", "cells.spice", "netlist/edram_core.spice", "netlist/edram_column.spice",
                 "benches/bench_load.spice"):
        assert re.search(rf"(?m)^\.include \S*{re.escape(name)}$", deck), name
    assert "set num_threads=1" in deck
    assert "rclk clk_src clk 200" in deck and "rin_d15 d15_src d15 500" in deck


@pytest.mark.parametrize("mode, message", [
    ("crash", "ngspice failed"),
    ("garbled", "unparsable number"),
    ("no_clock_at_pin", "no clock edge"),
])
def test_script_fails_loudly(mode, message):
    folder, done = run_script(f"fails_{mode}", mode=mode)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)
    assert (folder / "cpu_seconds.txt").exists()


def test_hold_outside_the_range_fails():
    _, done = run_script("range", insertion_ns=3.5)
    assert done.returncode != 0
    assert "outside the searched range" in done.stderr
