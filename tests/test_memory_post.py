import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "memory_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import memory_post  # noqa: E402
import stimulus  # noqa: E402

# same pattern the sign-off tool reads a figure with
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

VDD = 1.8
CLOCK_SKEW_NS = 0.1
ACCESS_NS = 3.0
MARGIN_MV = 200.0
WBL_MOVE_MV = 5.0
STORED_ONE_V = 1.30
BASE_UA = 100.0
PULSE_MA = 2.0
RESTORED = {1: 1.21, 0: 0.02}
FRESH = (1.25, 1.22)
LEVEL_V = {1: 1.2, 0: 0.1}
CYCLE_FILL_NS = [-9.37, -6.11, -2.23, 0.71, 1.43, 2.57, 4.93, 7.31, 9.67, 13.09]


def word_volts(word, width):
    return [VDD * (word >> bit & 1) for bit in range(width)]


def settle(before, written, level, end):
    """A node that is written in the cycle at edge `written` and droops after."""
    return [(0.0, before), (written + 4.0, before), (written + 6.0, level + 0.1),
            (written + 22.0, level), (end, level - 0.02)]


class Bench:
    """Waves of one bench, piecewise linear with every corner on the sampled grid."""

    def __init__(self, name):
        self.name = name
        self.ops, self.edges, self.stop = stimulus.timeline(name)
        self.width = stimulus.BENCHES[name][1]
        self.sensed, self.held = stimulus.expected(self.ops, stimulus.INITIAL.get(name))
        self.end = self.stop + 2.0
        self.reads = [k for k, op in enumerate(self.ops) if op.kind == "read"]
        self.sensing = [k for k, op in enumerate(self.ops) if op.kind in ("read", "refresh")]
        self.q = {k: word_volts(self.sensed[k], self.width) for k in self.reads}
        self.access = {}
        self.margin = {}
        self.wbl_move = {}
        self.stored = {}
        self.restored = {}
        self.fresh = list(FRESH)
        self.pulse_ma = PULSE_MA
        self.no_sense = set()
        self.no_clock = set()
        self.drop = set()

    def clock(self, k):
        return self.edges[k] + CLOCK_SKEW_NS

    def vref(self, t):
        return 1.5 + 0.02 * t / self.end

    def clk_points(self):
        points = [(0.0, 0.0)]
        for k in range(len(self.ops)):
            if k in self.no_clock:
                continue
            c = self.clock(k)
            points += [(c - 0.1, 0.0), (c + 0.1, VDD), (c + 9.9, VDD), (c + 10.1, 0.0)]
        return points

    def pulses(self, rise, fall):
        points = [(0.0, 0.0)]
        for k in self.sensing:
            if k in self.no_sense:
                continue
            c = self.clock(k)
            points += [(c + rise - 0.1, 0.0), (c + rise + 0.1, VDD), (c + fall, VDD), (c + fall + 0.2, 0.0)]
        return points

    def q_points(self, bit):
        points = [(0.0, 0.0)]
        for k in sorted(self.q):
            now, target = points[-1][1], self.q[k][bit]
            if target != now:
                t = self.clock(k) + self.access.get((k, bit), ACCESS_NS)
                points += [(t - 0.15, now), (t + 0.15, target)]
        return points

    def rbl_points(self, column):
        points = [(0.0, VDD)]
        for k in self.sensing:
            c = self.clock(k)
            sense = c + 2.0
            margin = self.margin.get((k, column), MARGIN_MV) * 1e-3
            stored = self.sensed[k] >> column & 1
            target = self.vref(sense) - margin if stored else self.vref(sense) + margin
            late = 2 * target - VDD
            points += [(c + 1.0, VDD), (sense, target), (sense + 1.0, late), (c + 12.0, late), (c + 12.5, VDD)]
        return points

    def wbl_points(self, column):
        # bumps before the release and after sae lie outside the window and must be ignored
        base = 0.0
        points = [(0.0, base)]
        for k, op in enumerate(self.ops):
            c = self.clock(k)
            if op.kind == "write":
                level = VDD * (op.word >> column & 1)
                if level != base:
                    points += [(c + 3.85, base), (c + 4.15, level)]
                    base = level
            elif k in self.sensing:
                toward = 1.0 if base < VDD / 2 else -1.0
                move = self.wbl_move.get((k, column), WBL_MOVE_MV) * 1e-3
                points += [(c + 0.2, base), (c + 0.4, base + toward * 0.25), (c + 0.6, base),
                           (c + 1.2, base), (c + 1.5, base + toward * move), (c + 1.8, base),
                           (c + 5.0, base), (c + 6.0, base + toward * 0.3), (c + 7.0, base)]
        return points + [(self.end, base)]

    def supply_points(self):
        # 5 mA before the first edge and after the last cycle, outside the averaged window
        base = -BASE_UA * 1e-6
        points = [(0.0, -5e-3), (8.0, -5e-3), (8.5, base)]
        for k in range(len(self.ops)):
            c = self.clock(k)
            points += [(c + 0.5, base), (c + 1.0, base - self.pulse_ma * 1e-3), (c + 1.5, base)]
        return points + [(self.stop + 0.5, base), (self.stop + 1.0, -5e-3), (self.end, -5e-3)]

    def node_columns(self):
        columns = {}
        if self.name == "read_access":
            written = self.edges[0]
            for column in range(self.width):
                level = self.stored.get(column, STORED_ONE_V)
                columns[memory_post.node(column, 5)] = settle(0.0, written, level, self.end)
        elif self.name == "refresh":
            for k, op in enumerate(self.ops):
                if op.kind != "refresh":
                    continue
                for column in range(self.width):
                    bit = self.sensed[k] >> column & 1
                    before = 0.45 * VDD if bit else 0.25
                    level = self.restored.get((column, op.row), RESTORED[bit])
                    columns[memory_post.node(column, op.row)] = settle(before, self.edges[k], level, self.end)
            written = self.edges[[op.kind for op in self.ops].index("write")]
            for column in range(self.width):
                columns[memory_post.node(column, stimulus.FRESH_ROW)] = settle(0.0, written, self.fresh[column], self.end)
        else:
            for row in range(stimulus.RETENTION_ROWS):
                for column in range(self.width):
                    level = LEVEL_V[stimulus.RETENTION_WORD >> column & 1]
                    columns[memory_post.node(column, row)] = [(0.0, level), (self.end, level)]
        return columns

    def columns(self):
        columns = {
            "v(clk)": self.clk_points(),
            "v(xcore.sae)": self.pulses(2.0, 8.0),
            "v(vref)": [(0.0, self.vref(0.0)), (self.end, self.vref(self.end))],
        }
        if self.name == "read_access":
            columns["v(xcore.pre_b)"] = self.pulses(1.0, 12.0)
        if self.width == 16:
            columns["i(vsup)"] = self.supply_points()
        for bit in range(self.width):
            columns[f"v(q{bit})"] = self.q_points(bit)
            columns[memory_post.rbl(bit)] = self.rbl_points(bit)
            if self.name == "read_access":
                columns[memory_post.wbl(bit)] = self.wbl_points(bit)
        if self.width == 2 or self.name == "read_access":
            columns.update(self.node_columns())
        return {name: points for name, points in columns.items() if name not in self.drop}

    def write(self, case):
        columns = self.columns()
        grid = {0, round(self.end * 1000)}
        for points in columns.values():
            grid.update(round(t * 1000) for t, _ in points)
        for edge in self.edges:
            grid.update(round((edge + offset) * 1000) for offset in CYCLE_FILL_NS)
        grid.update(round(t * 1000) for t in np.arange(0.0, self.end, 97.3))
        time = np.array(sorted(t for t in grid if 0 <= t <= round(self.end * 1000))) / 1000.0

        names = ["time"] + list(columns)
        data = [time * 1e-9]
        for name, points in columns.items():
            times = np.round([t for t, _ in points], 3)
            assert np.all(np.diff(times) > 0), name
            data.append(np.interp(time, times, [v for _, v in points]))
        lines = ["".join(f" {name:<17}" for name in names)]
        lines += ["".join(f" {value: .10e} " for value in row) for row in np.array(data).T]
        path = CASES / f"post_{case}.txt"
        CASES.mkdir(exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return path


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"([A-Za-z_]\w*) = ({NUMBER})", line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def post(bench, path, capsys):
    assert memory_post.main([bench.name, "--waves", str(path), "--vdd", str(VDD)]) == 0
    return figures(capsys.readouterr().out)


def run_script(*arguments, env=None):
    env = dict(os.environ if env is None else env, OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          timeout=60, env=env, cwd=ROOT)


def flip(bench, k, bits):
    for bit in bits:
        bench.q[k][bit] = VDD - bench.q[k][bit]


# read access

def test_read_access_typical(capsys):
    bench = Bench("read_access")
    found = post(bench, bench.write("read_access_typical"), capsys)
    assert list(found) == ["access_ns", "rbl_margin_mv", "wbl_move_mv", "stored1_v", "share_mv"]
    assert found["access_ns"] == pytest.approx(ACCESS_NS, abs=0.01)
    assert found["rbl_margin_mv"] == pytest.approx(MARGIN_MV, abs=1)
    assert found["wbl_move_mv"] == pytest.approx(WBL_MOVE_MV, abs=0.1)
    assert found["stored1_v"] == pytest.approx(STORED_ONE_V, abs=1e-3)
    assert found["share_mv"] == pytest.approx(0.0, abs=1)


def test_read_access_script_and_environment():
    path = Bench("read_access").write("read_access_script")
    done = run_script("read_access", "--waves", str(path), "--vdd", "1.8")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["access_ns"] == pytest.approx(ACCESS_NS, abs=0.01)

    folder = CASES / "post_signoff_dir"
    folder.mkdir(exist_ok=True)
    (folder / "waves.txt").write_text(path.read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    done = run_script("read_access", env=env)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["rbl_margin_mv"] == pytest.approx(MARGIN_MV, abs=1)


# cycles 2 and 4 read row 5 (all 1s), cycle 3 reads row 10 (all 0s), cycle 5 rewrites row 5
# with 0s and cycle 6 reads it
@pytest.mark.parametrize("slow, worst", [
    ({(3, 6): 3.5}, 3.5),
    ({(2, 4): 3.4, (6, 11): 3.7}, 3.7),
    ({(2, 4): 3.7, (6, 11): 3.4}, 3.7),
    ({(2, 0): 4.2, (4, 15): 3.2}, 4.2),
    ({(2, 0): 3.2, (4, 15): 4.2}, 4.2),
], ids=["one", "fall_last", "rise_first", "first_rise", "later_rise"])
def test_read_access_worst_bit(capsys, slow, worst):
    bench = Bench("read_access")
    bench.access.update(slow)
    found = post(bench, bench.write("read_access_slow"), capsys)
    assert found["access_ns"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("margins, worst", [
    ({(2, 3): 150.0, (6, 9): 120.0}, 120.0),
    ({(2, 3): 120.0, (6, 9): 150.0}, 120.0),
    ({(3, 0): 160.0, (4, 15): 85.0}, 85.0),
    ({(3, 0): -40.0}, -40.0),
    ({(4, 7): -40.0}, -40.0),
], ids=["zero_worst", "one_worst", "later", "zero_wrong_side", "one_wrong_side"])
def test_read_access_rbl_margin(capsys, margins, worst):
    bench = Bench("read_access")
    bench.margin.update(margins)
    found = post(bench, bench.write("read_access_margin"), capsys)
    assert found["rbl_margin_mv"] == pytest.approx(worst, abs=1)


@pytest.mark.parametrize("moves, worst", [
    ({(2, 4): 37.0}, 37.0),
    ({(2, 4): 21.0, (6, 15): 37.0}, 37.0),
    ({(2, 4): 37.0, (6, 15): 21.0}, 37.0),
])
def test_read_access_wbl_move(capsys, moves, worst):
    bench = Bench("read_access")
    bench.wbl_move.update(moves)
    found = post(bench, bench.write("read_access_wbl"), capsys)
    assert found["wbl_move_mv"] == pytest.approx(worst, abs=0.1)


@pytest.mark.parametrize("stored, worst", [
    ({11: 1.18}, 1.18),
    ({2: 1.21, 13: 1.19}, 1.19),
    ({2: 1.19, 13: 1.21}, 1.19),
])
def test_read_access_stored_one(capsys, stored, worst):
    bench = Bench("read_access")
    bench.stored.update(stored)
    found = post(bench, bench.write("read_access_stored"), capsys)
    assert found["stored1_v"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("margins, share", [
    ({(6, 5): 140.0}, 60.0),
    ({(3, 2): 150.0, (6, 9): 130.0}, 20.0),
    ({(3, 2): 130.0, (6, 9): 150.0}, -20.0),
    ({(2, 9): 50.0, (4, 1): 60.0}, 0.0),
], ids=["rewritten_low", "other_then_rewritten", "rewritten_better", "ones_ignored"])
def test_read_access_share(capsys, margins, share):
    bench = Bench("read_access")
    bench.margin.update(margins)
    found = post(bench, bench.write("read_access_share"), capsys)
    assert found["share_mv"] == pytest.approx(share, abs=1)


def test_share_needs_a_rewritten_zero(capsys):
    bench = Bench("read_access")
    run = memory_post.Run("read_access", memory_post.measure.read_waves(bench.write("read_access_noshare")), VDD)
    run.ops = [op if k != 5 else stimulus.Op("write", 10, 0) for k, op in enumerate(run.ops)]
    with pytest.raises(RuntimeError, match="rewritten 0"):
        run.share_mv()


# checkerboard and workload

def test_checkerboard_all_correct(capsys):
    bench = Bench("checkerboard")
    found = post(bench, bench.write("checkerboard_clean"), capsys)
    assert found == {"bits_correct": 512, "margin_mv": pytest.approx(MARGIN_MV, abs=1)}


def test_checkerboard_flipped_bits(capsys):
    bench = Bench("checkerboard")
    reads = bench.reads
    flip(bench, reads[0], [0])
    flip(bench, reads[10], [3, 12])
    flip(bench, reads[-1], [1, 5, 9, 15])
    bench.margin[(reads[20], 6)] = 140.0
    found = post(bench, bench.write("checkerboard_flipped"), capsys)
    assert found["bits_correct"] == 512 - 7
    assert found["margin_mv"] == pytest.approx(140.0, abs=1)


def test_workload_all_correct(capsys):
    bench = Bench("workload")
    found = post(bench, bench.write("workload_clean"), capsys)
    assert list(found) == ["bits_correct", "idd_ua", "q_hold_errors", "margin_mv"]
    assert found["bits_correct"] == 512
    assert found["q_hold_errors"] == 0
    assert found["idd_ua"] == pytest.approx(BASE_UA + PULSE_MA * 25.0, abs=0.01)
    assert found["margin_mv"] == pytest.approx(MARGIN_MV, abs=1)


# read 12 is the last read before the refresh in cycle 31, so a wrong word stays on q through it
@pytest.mark.parametrize("changes, lost, hold_errors", [
    ([(0, [0])], 1, 0),
    ([(5, [2, 7]), (31, [15])], 3, 0),
    ([(13, range(16))], 16, 0),
    ([(12, [1, 8])], 2, 2),
], ids=["one", "three", "whole_word", "before_refresh"])
def test_workload_flipped_bits(capsys, changes, lost, hold_errors):
    bench = Bench("workload")
    for read, bits in changes:
        flip(bench, bench.reads[read], bits)
    found = post(bench, bench.write("workload_flipped"), capsys)
    assert found["bits_correct"] == 512 - lost
    assert found["q_hold_errors"] == hold_errors


@pytest.mark.parametrize("want", [0, 1])
def test_workload_half_level_bit_is_wrong(capsys, want):
    bench = Bench("workload")
    k = next(k for k in bench.reads if (bench.sensed[k] >> 9 & 1) == want)
    bench.q[k][9] = 0.9
    found = post(bench, bench.write(f"workload_half_{want}"), capsys)
    assert found["bits_correct"] == 511


@pytest.mark.parametrize("pulse_ma, idd_ua", [(0.0, 100.0), (2.0, 150.0), (4.0, 200.0)])
def test_workload_supply_current(capsys, pulse_ma, idd_ua):
    # each pulse is a 1 ns triangle, so 2 mA carries 1 pC in each 20 ns cycle
    bench = Bench("workload")
    bench.pulse_ma = pulse_ma
    found = post(bench, bench.write("workload_supply"), capsys)
    assert found["idd_ua"] == pytest.approx(idd_ua, abs=0.01)


def test_workload_q_changes_in_refresh(capsys):
    bench = Bench("workload")
    refreshes = [k for k, op in enumerate(bench.ops) if op.kind == "refresh"]
    held = bench.held[refreshes[1]]
    bench.q[refreshes[1]] = word_volts(held ^ 0b1000_0000_0010_0001, 16)
    bench.q[refreshes[3]] = word_volts(bench.held[refreshes[3]], 16)
    bench.q[refreshes[3]][4] = 0.9
    found = post(bench, bench.write("workload_hold"), capsys)
    assert found["q_hold_errors"] == 4
    assert found["bits_correct"] == 512


# retention and refresh

@pytest.mark.parametrize("bench_name", ["retention", "retention_40us"])
def test_retention_clean(capsys, bench_name):
    bench = Bench(bench_name)
    found = post(bench, bench.write(f"{bench_name}_clean"), capsys)
    assert found == {"bit_errors": 0, "margin_mv": pytest.approx(MARGIN_MV, abs=1)}


@pytest.mark.parametrize("read, bit, volts", [(0, 0, 0.0), (7, 1, VDD), (3, 0, 0.9), (4, 1, 0.9)])
def test_retention_bit_errors(capsys, read, bit, volts):
    bench = Bench("retention")
    bench.q[bench.reads[read]][bit] = volts
    found = post(bench, bench.write("retention_errors"), capsys)
    assert found["bit_errors"] == 1


@pytest.mark.parametrize("margins", [
    {(0, 1): 90.0, (7, 0): 130.0},
    {(0, 1): 130.0, (7, 0): 90.0},
])
def test_retention_margin_either_order(capsys, margins):
    bench = Bench("retention")
    bench.margin.update({(bench.reads[read], column): mv for (read, column), mv in margins.items()})
    found = post(bench, bench.write("retention_margin"), capsys)
    assert found["margin_mv"] == pytest.approx(90.0, abs=1)


def test_refresh_clean(capsys):
    # a restored 1 at 1.21 V against a fresh 1.22 V, a restored 0 at 20 mV
    bench = Bench("refresh")
    found = post(bench, bench.write("refresh_clean"), capsys)
    assert list(found) == ["refresh_errors", "restore_mv", "margin_mv"]
    assert found["refresh_errors"] == 0
    assert found["restore_mv"] == pytest.approx(20.0, abs=1)
    assert found["margin_mv"] == pytest.approx(MARGIN_MV, abs=1)


# row 0 and 2 hold 1 in column 0, rows 1 and 3 hold 1 in column 1
@pytest.mark.parametrize("restored, worst", [
    ({(0, 0): 1.202, (1, 3): 1.198}, 8.0),
    ({(0, 0): 1.198, (1, 3): 1.202}, 8.0),
    ({(1, 0): 0.038, (0, 3): 0.042}, 8.0),
    ({(1, 0): 0.042, (0, 3): 0.038}, 8.0),
], ids=["one_later", "one_first", "zero_later", "zero_first"])
def test_refresh_restore_worst(capsys, restored, worst):
    bench = Bench("refresh")
    bench.restored.update(restored)
    found = post(bench, bench.write("refresh_restore"), capsys)
    assert found["restore_mv"] == pytest.approx(worst, abs=1)
    assert found["refresh_errors"] == 0


def test_refresh_unrestored_and_wrong_read(capsys):
    bench = Bench("refresh")
    bench.restored.update({(1, 1): 1.17, (0, 1): 0.08})
    flip(bench, bench.reads[2], [1])
    found = post(bench, bench.write("refresh_unrestored"), capsys)
    assert found["refresh_errors"] == 3
    assert found["restore_mv"] == pytest.approx(-30.0, abs=1)


def test_refresh_against_fresh_one(capsys):
    # the weaker fresh column sets the reference, so a 1.25 V pair leaves every restored 1 short
    bench = Bench("refresh")
    bench.fresh = [1.26, 1.25]
    found = post(bench, bench.write("refresh_fresh"), capsys)
    assert found["restore_mv"] == pytest.approx(-10.0, abs=1)
    assert found["refresh_errors"] == 4


# refused runs

def garble(path, row, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[3] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def cut_short(path, keep_ns):
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= keep_ns * 1e-9]
    path.write_text("\n".join(kept) + "\n")


def refused_case(kind):
    if kind == "missing_file":
        path = CASES / "post_never_written.txt"
        path.unlink(missing_ok=True)
        return "read_access", path
    bench_name, change = {
        "missing_q": ("read_access", lambda bench: bench.drop.add("v(q7)")),
        "missing_pre_b": ("read_access", lambda bench: bench.drop.add("v(xcore.pre_b)")),
        "missing_rbl": ("checkerboard", lambda bench: bench.drop.add(memory_post.rbl(3))),
        "missing_supply": ("workload", lambda bench: bench.drop.add("i(vsup)")),
        "missing_fresh": ("refresh", lambda bench: bench.drop.add(memory_post.node(1, 8))),
        "garbled": ("workload", None),
        "truncated_row": ("read_access", None),
        "cut_short": ("workload", None),
        "no_sae_read_access": ("read_access", lambda bench: bench.no_sense.add(3)),
        "no_sae_workload": ("workload", lambda bench: bench.no_sense.add(bench.reads[20])),
        "no_sae_checkerboard": ("checkerboard", lambda bench: bench.no_sense.add(bench.reads[0])),
        "no_sae_retention": ("retention", lambda bench: bench.no_sense.add(bench.reads[-1])),
        "no_sae_refresh": ("refresh", lambda bench: bench.no_sense.add(bench.reads[1])),
        "no_clock": ("read_access", lambda bench: bench.no_clock.add(2)),
        "stuck_q": ("read_access", lambda bench: flip(bench, 3, [6])),
    }[kind]
    bench = Bench(bench_name)
    if change:
        change(bench)
    path = bench.write(f"refused_{kind}")
    if kind == "garbled":
        garble(path, 400, "1.25e-0x")
    elif kind == "truncated_row":
        path.write_text(path.read_text() + " 1.33e-07 1.8\n")
    elif kind == "cut_short":
        cut_short(path, bench.stop - 30.0)
    return bench_name, path


# the figure that each broken run must not print, or None when nothing may be printed
UNPRINTED = {
    "missing_file": None, "missing_q": None, "garbled": None, "truncated_row": None, "cut_short": None,
    "no_clock": None, "stuck_q": None, "missing_pre_b": "wbl_move_mv", "missing_rbl": "margin_mv",
    "missing_supply": "idd_ua", "missing_fresh": "refresh_errors", "no_sae_read_access": "rbl_margin_mv",
    "no_sae_workload": "margin_mv", "no_sae_checkerboard": "margin_mv", "no_sae_retention": "margin_mv",
    "no_sae_refresh": "margin_mv",
}


def check_unprinted(kind, output):
    printed = figures(output)
    if UNPRINTED[kind] is None:
        assert printed == {}
    else:
        assert UNPRINTED[kind] not in printed, output


@pytest.mark.parametrize("kind", list(UNPRINTED))
def test_refused_run_raises(capsys, kind):
    bench_name, path = refused_case(kind)
    with pytest.raises((OSError, ValueError, KeyError, RuntimeError)):
        memory_post.main([bench_name, "--waves", str(path), "--vdd", "1.8"])
    check_unprinted(kind, capsys.readouterr().out)


@pytest.mark.parametrize("kind", ["missing_file", "missing_q", "garbled", "no_sae_read_access", "no_sae_retention"])
def test_refused_run_exits_nonzero(kind):
    bench_name, path = refused_case(kind)
    done = run_script(bench_name, "--waves", str(path), "--vdd", "1.8")
    assert done.returncode != 0, done.stdout
    assert done.stderr.strip()
    check_unprinted(kind, done.stdout)
