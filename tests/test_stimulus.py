import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STIM = ROOT / "benches" / "stim"
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402
from stimulus import Op  # noqa: E402

SOURCE = re.compile(r"v\w+ (\w+)_src 0 pwl\((.*)\)")


def read_sources(text):
    tracks = {}
    for line in text.splitlines():
        match = SOURCE.fullmatch(line)
        if not match:
            continue
        fields = match.group(2).split()
        assert len(fields) % 2 == 0, line
        points = []
        for time, level in zip(fields[::2], fields[1::2]):
            assert time.endswith("n") and level in ("0", "{vdd}"), line
            points.append((float(time[:-1]), 1.0 if level == "{vdd}" else 0.0))
        times = [t for t, _ in points]
        assert times[0] == 0 and np.all(np.diff(times) > 0), line
        tracks[match.group(1)] = points
    return tracks


def level(points, t):
    times, levels = zip(*points)
    return float(np.interp(t, times, levels))


def transitions(points):
    return [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if low != high]


def wanted_pins(op, width):
    """Pin levels of one cycle, written out apart from the script, with d only on writes."""
    active = op.kind in ("write", "read", "refresh")
    pins = {"ce": int(active), "we": int(op.kind == "write"), "ref": int(op.kind == "refresh")}
    if active:
        pins.update({f"a{bit}": op.row >> bit & 1 for bit in range(4)})
    if op.kind == "write":
        pins.update({f"d{bit}": op.word >> bit & 1 for bit in range(width)})
    return pins


def last_write(ops, k, row):
    return max(j for j in range(k) if ops[j].kind == "write" and ops[j].row == row)


# op lists

def test_checkerboard_reads_in_both_orders():
    ops = stimulus.checkerboard_user_ops()
    reads = [k for k, op in enumerate(ops) if op.kind == "read"]
    assert len(reads) == 32
    assert {op.kind for op in ops} == {"write", "read"}
    behind = [k for k in reads if ops[k - 1].kind == "write" and ops[k - 1].row != ops[k].row]
    at_once = [k for k in reads if ops[k - 1].kind == "write" and ops[k - 1].row == ops[k].row]
    assert len(behind) == 15 and len(at_once) == 16
    for k in at_once:
        assert ops[last_write(ops, k - 1, ops[k].row)].word == ops[k - 1].word ^ stimulus.ALL_ONES, f"cycle {k}"


def test_checkerboard_reads_both_states_of_every_cell():
    ops = stimulus.checkerboard_ops()
    sensed, _ = stimulus.expected(ops)
    words = {}
    for op, word in zip(ops, sensed):
        if op.kind == "read":
            words.setdefault(op.row, []).append(word)
    assert sorted(words) == list(range(16))
    for row, seen in words.items():
        assert len(seen) == 2 and seen[0] ^ seen[1] == 0xFFFF, f"row {row}"
        assert set(seen) == {0xAAAA, 0x5555}, f"row {row}"
    first = [words[row][0] for row in range(16)]
    assert all(first[row] ^ first[row + 1] == 0xFFFF for row in range(15))


@pytest.mark.parametrize("bench", sorted(stimulus.SEQUENCED))
def test_sequenced_counts_and_refresh_slots(bench):
    ops = stimulus.BENCHES[bench][0]()
    kinds = [op.kind for op in ops]
    assert kinds[:2] == ["unknown", "idle"]
    assert kinds.count("read") == 32 and kinds.count("write") == 32
    # the sequencer's refresh edges are the 15th, 30th ... after the reset edge, one edge before the macro's
    refreshes = [k for k, kind in enumerate(kinds) if kind == "refresh"]
    assert refreshes == [16, 31, 46, 61]
    assert len(ops) == 70
    assert [ops[k].row for k in refreshes] == [0, 1, 2, 3]
    user = stimulus.workload_user_ops() if bench == "workload" else stimulus.checkerboard_user_ops()
    assert [op for op in ops[2:] if op.kind != "refresh"] == user


def test_sequenced_first_cycles_sense_nothing():
    ops = [Op("unknown"), Op("idle"), Op("write", 3, 0x1234), Op("read", 3), Op("refresh", 3)]
    sensed, held = stimulus.expected(ops)
    assert sensed == [None, None, None, 0x1234, 0x1234]
    assert held == [None, None, None, 0x1234, 0x1234]
    with pytest.raises(ValueError):
        stimulus.expected([Op("unknown"), Op("read", 3)], {3: 5})
    assert stimulus.expected([Op("read", 3), Op("unknown"), Op("idle")], {3: 5})[1] == [5, None, None]


def test_workload_refreshed_rows_read_back_before_rewrite():
    ops = stimulus.workload_ops()
    for k, op in enumerate(ops):
        if op.kind != "refresh":
            continue
        assert any(p.kind == "write" and p.row == op.row for p in ops[:k]), f"cycle {k}"
        later = [p for p in ops[k + 1:] if p.row == op.row and p.kind in ("read", "write")]
        assert later and later[0].kind == "read", f"cycle {k} row {op.row}"


def test_workload_words_are_seeded():
    first, second = stimulus.workload_user_ops(), stimulus.workload_user_ops()
    assert first == second
    other = stimulus.workload_user_ops(seed=7)
    assert [(op.kind, op.row) for op in other] == [(op.kind, op.row) for op in first]
    assert [op.word for op in other] != [op.word for op in first]
    words = [op.word for op in first if op.kind == "write"]
    assert words.count(0xFFFF) == 1 and 0 not in words
    stimulus.expected(stimulus.workload_ops())


def test_with_refresh_slots_and_pointer_wrap():
    user = [Op("read", 3)] * (17 * 14 + 3)
    ops = stimulus.with_refresh(user)
    refreshes = [k for k, op in enumerate(ops) if op.kind == "refresh"]
    assert refreshes == [14 + 15 * n for n in range(17)]
    assert [ops[k].row for k in refreshes] == list(range(16)) + [0]
    assert len(ops) == len(user) + 17
    assert stimulus.with_refresh([Op("read", 3)] * 14) == [Op("read", 3)] * 14


def test_refresh_rows_never_written_before_refresh():
    ops = stimulus.refresh_ops()
    refreshed = [op.row for op in ops if op.kind == "refresh"]
    assert refreshed == sorted(stimulus.DECAYED)
    for k, op in enumerate(ops):
        if op.kind == "refresh":
            assert not any(p.kind == "write" and p.row == op.row for p in ops[:k]), f"cycle {k}"
    assert [op.row for op in ops if op.kind == "read"] == refreshed

    sensed, _ = stimulus.expected(ops, stimulus.INITIAL["refresh"])
    assert [word for op, word in zip(ops, sensed) if op.kind != "write"] == [0b01, 0b10, 0b01, 0b10] * 2
    fresh = [op for op in ops if op.kind == "write"]
    assert fresh == [Op("write", stimulus.FRESH_ROW, 0b11)]
    with pytest.raises(ValueError):
        stimulus.expected(ops)


def test_read_access_ops():
    ops = stimulus.read_access_ops()
    rows = {op.row for op in ops}
    assert rows == {5, 10} and 5 ^ 10 == 0b1111
    sensed, _ = stimulus.expected(ops)
    words = [word for op, word in zip(ops, sensed) if op.kind == "read"]
    assert words == [0xFFFF, 0, 0xFFFF, 0]
    assert ops[-3:] == [Op("read", 5), Op("write", 5, 0), Op("read", 5)]


def test_retention_ops():
    ops = stimulus.retention_ops()
    hold = [k for k, op in enumerate(ops) if op.kind == "hold"]
    assert len(hold) == 1
    before, after = ops[:hold[0]], ops[hold[0] + 1:]
    assert before[-1] == Op("write", 15, 0b10)
    assert [op.row for op in before[:-1]] == list(range(8))
    assert after == [Op("read", row) for row in range(8)]
    sensed, _ = stimulus.expected(ops)
    assert [word for word in sensed if word is not None] == [0b01] * 8


# timeline

@pytest.mark.parametrize("bench", ["checkerboard", "workload", "read_access", "refresh"])
def test_timeline_without_hold(bench):
    ops, edges, stop = stimulus.timeline(bench)
    assert edges == [10.0 + 20.0 * k for k in range(len(ops))]
    assert stop == 10.0 + 20.0 * len(ops)


@pytest.mark.parametrize("bench, hold_ns", [("retention", 10000.0), ("retention_40us", 40000.0)])
def test_timeline_hold(bench, hold_ns):
    ops, edges, stop = stimulus.timeline(bench)
    k = [op.kind for op in ops].index("hold")
    steps = np.diff(edges)
    assert steps[k] == pytest.approx(20.0 + hold_ns)
    assert np.delete(steps, k) == pytest.approx(20.0)
    assert stop == pytest.approx(edges[-1] + 20.0)
    assert stop == pytest.approx(10.0 + 20.0 * len(ops) + hold_ns)


# expected words

def test_expected_known_words():
    ops = [
        Op("write", 3, 0x1234), Op("write", 7, 0xBEEF), Op("read", 3), Op("refresh", 7),
        Op("write", 3, 0x0F0F), Op("hold"), Op("read", 3), Op("read", 7),
    ]
    sensed, held = stimulus.expected(ops)
    assert sensed == [None, None, 0x1234, 0xBEEF, None, None, 0x0F0F, 0xBEEF]
    assert held == [None, None, 0x1234, 0x1234, 0x1234, 0x1234, 0x0F0F, 0xBEEF]


def test_expected_initial_words():
    initial = {2: 0b10}
    sensed, held = stimulus.expected([Op("refresh", 2), Op("read", 2)], initial)
    assert sensed == [0b10, 0b10] and held == [None, 0b10]
    assert initial == {2: 0b10}


@pytest.mark.parametrize("ops", [
    [Op("read", 4)],
    [Op("write", 3, 0x1234), Op("read", 4)],
    [Op("refresh", 0), Op("write", 0, 1)],
    [Op("read", 1), Op("write", 1, 5)],
])
def test_expected_refuses_read_before_write(ops):
    with pytest.raises(ValueError):
        stimulus.expected(ops)


# pwl include

def wanted_user_pins(user, edges):
    """User-side pin levels at each edge, written out apart from the script.

    The first request is taken at the edge after the reset edge, each one after it at the next
    edge, or at the one after that where the next edge is a refresh slot (15, 30, ...).
    """
    taken = []
    edge = 1
    for _ in user:
        taken.append(edge)
        edge += 1
        if edge % 15 == 0:
            edge += 1
    pins = []
    for k in range(edges):
        waiting = [n for n, at in enumerate(taken) if at >= k]
        op = user[waiting[0]] if waiting and k > 0 else Op("idle")
        levels = {"por_n": int(k > 0), "rst_n": int(k > 0), "req": int(op.kind != "idle"), "we": int(op.kind == "write")}
        levels.update({f"addr{bit}": op.row >> bit & 1 for bit in range(4)})
        levels.update({f"din{bit}": op.word >> bit & 1 for bit in range(16)})
        pins.append(levels)
    return pins


@pytest.mark.parametrize("bench", sorted(stimulus.SEQUENCED))
def test_include_user_pins_at_every_edge(bench):
    tracks = read_sources(stimulus.include_text(bench))
    ops, edges, _ = stimulus.timeline(bench)
    user = [op for op in ops if op.kind in ("read", "write")]
    wanted = wanted_user_pins(user, len(edges))
    assert sorted(tracks) == sorted(["clk"] + list(wanted[0]))
    for k, edge in enumerate(edges):
        for name, want in wanted[k].items():
            for t in (max(edge - 14.8, 0.0), edge, edge + 4.9):
                assert level(tracks[name], t) == want, f"{bench} cycle {k} {name} at {t} ns"


def test_include_reset_and_held_request():
    tracks = read_sources(stimulus.include_text("workload"))
    assert level(tracks["rst_n"], 10.0) == 0 and level(tracks["rst_n"], 14.99) == 0
    assert level(tracks["rst_n"], 15.1) == pytest.approx(0.5) and level(tracks["rst_n"], 15.2) == 1
    assert level(tracks["por_n"], 14.99) == 0 and level(tracks["por_n"], 15.2) == 1
    assert level(tracks["req"], 10.0) == 0 and level(tracks["req"], 30.0) == 1

    # edge 15 is the first refresh slot, so the request on the pins at edge 15 is taken at edge 16
    user = stimulus.workload_user_ops()
    pins = ["we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]

    def request(edge):
        return sum(int(level(tracks[name], stimulus.edge_ns(edge))) << bit for bit, name in enumerate(pins))

    def word(op):
        return int(op.kind == "write") | op.row << 1 | (op.word if op.kind == "write" else 0) << 5

    assert [request(edge) for edge in (13, 14, 15, 16, 17)] == [word(user[n]) for n in (12, 13, 14, 14, 15)]
    assert len({word(user[n]) for n in (12, 13, 14, 15)}) == 4


@pytest.mark.parametrize("bench", sorted(set(stimulus.BENCHES) - stimulus.SEQUENCED))
def test_include_pins_at_every_edge(bench):
    tracks = read_sources(stimulus.include_text(bench))
    ops, edges, _ = stimulus.timeline(bench)
    width = stimulus.BENCHES[bench][1]
    names = ["ce", "we", "ref"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(width)]
    assert sorted(tracks) == sorted(["clk"] + names)
    for k, (op, edge) in enumerate(zip(ops, edges)):
        for name, want in wanted_pins(op, width).items():
            for t in (max(edge - 14.8, 0.0), edge, edge + 4.9):
                assert level(tracks[name], t) == want, f"{bench} cycle {k} {name} at {t} ns"


@pytest.mark.parametrize("bench", list(stimulus.BENCHES))
def test_include_inputs_change_after_edge(bench):
    tracks = read_sources(stimulus.include_text(bench))
    ops, edges, _ = stimulus.timeline(bench)
    hold = any(op.kind == "hold" for op in ops)
    for name, points in tracks.items():
        if name == "clk":
            continue
        for start, end in transitions(points):
            assert end - start == pytest.approx(0.2), f"{name} at {start} ns"
            assert any(abs(start + 15.0 - edge) < 1e-9 for edge in edges), f"{name} at {start} ns"
            if not hold:
                assert any(abs(start - 5.0 - edge) < 1e-9 for edge in edges), f"{name} at {start} ns"


def test_include_read_access_levels():
    tracks = read_sources(stimulus.include_text("read_access"))
    address = [f"a{bit}" for bit in range(4)]
    assert [level(tracks[name], 10.0) for name in address] == [1, 0, 1, 0]
    assert [level(tracks[name], 30.0) for name in address] == [0, 1, 0, 1]
    assert [level(tracks[name], 50.0) for name in address] == [1, 0, 1, 0]
    assert level(tracks["we"], 30.0) == 1 and level(tracks["we"], 50.0) == 0
    assert all(level(tracks[f"d{bit}"], 10.0) == 1 for bit in range(16))
    assert all(level(tracks[f"d{bit}"], 30.0) == 0 for bit in range(16))
    assert level(tracks["a0"], 14.99) == 1 and level(tracks["a0"], 15.2) == 0
    assert level(tracks["a0"], 15.1) == pytest.approx(0.5)
    assert level(tracks["ce"], 130.0) == 1 and level(tracks["ref"], 70.0) == 0


@pytest.mark.parametrize("bench", list(stimulus.BENCHES))
def test_include_clock(bench):
    text = stimulus.include_text(bench)
    clock = read_sources(text)["clk"]
    ops, edges, stop = stimulus.timeline(bench)
    rises = [0.5 * (start + end) for start, end in transitions(clock) if level(clock, end) == 1]
    falls = [0.5 * (start + end) for start, end in transitions(clock) if level(clock, end) == 0]
    assert rises == pytest.approx(edges, abs=1e-9)
    assert falls == pytest.approx([edge + 10.0 for edge in edges], abs=1e-9)
    for edge in edges:
        assert level(clock, edge - 0.1) == 0 and level(clock, edge + 0.1) == 1
    assert f".csparam tstop={stop + 2.0:.3f}e-9" in text.splitlines()
    assert text.splitlines()[0].startswith("* ")


def test_include_clock_low_through_hold():
    clock = read_sources(stimulus.include_text("retention"))["clk"]
    ops, edges, _ = stimulus.timeline("retention")
    k = [op.kind for op in ops].index("hold")
    for t in np.linspace(edges[k] + 10.2, edges[k + 1] - 0.2, 50):
        assert level(clock, t) == 0


def grid_corners(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("vgrid grid 0 pwl(0 0"))
    fields = []
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        fields += line[2:].rstrip(")").split()
    assert fields[1::2] == ["0"] * (len(fields) // 2)
    return [float(time.rstrip("n")) for time in fields[::2]]


@pytest.mark.parametrize("bench", ["retention", "retention_40us"])
def test_grid_spans_each_read_at_a_quarter_nanosecond(bench):
    corners = grid_corners(stimulus.include_text(bench))
    ops, edges, _ = stimulus.timeline(bench)
    reads = [edge for op, edge in zip(ops, edges) if op.kind == "read"]
    # 0.5 ns before each read edge to 4 ns after it, written out apart from the script
    wanted = [round(edge - 0.5 + 0.25 * n, 3) for edge in reads for n in range(19)]
    assert corners == wanted
    assert max(np.diff(corners)[np.diff(corners) < 1.0]) == pytest.approx(0.25)


@pytest.mark.parametrize("bench", ["checkerboard", "workload", "read_access", "refresh"])
def test_no_grid_outside_the_hold_benches(bench):
    assert "vgrid" not in stimulus.include_text(bench)


# committed includes

def copy_includes(name):
    folder = CASES / f"post_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(STIM, folder)
    return folder


def check(folder=None):
    command = [sys.executable, str(ROOT / "benches" / "stimulus.py"), "--check"]
    if folder is not None:
        command += ["--out", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_check_passes_on_committed_includes():
    done = check()
    assert done.returncode == 0, done.stderr
    done = check(copy_includes("stim_copy"))
    assert done.returncode == 0, done.stderr


def test_check_fails_on_altered_include():
    folder = copy_includes("stim_altered")
    path = folder / "read_access.inc"
    text = path.read_text()
    assert text.count("35.000n {vdd} 35.200n 0") >= 1
    path.write_text(text.replace("35.000n {vdd} 35.200n 0", "35.000n {vdd} 35.300n 0", 1))
    done = check(folder)
    assert done.returncode != 0
    assert "read_access.inc" in done.stderr and "workload.inc" not in done.stderr


def test_check_fails_on_missing_include():
    folder = copy_includes("stim_missing")
    (folder / "refresh.inc").unlink()
    done = check(folder)
    assert done.returncode != 0 and "refresh.inc" in done.stderr


def test_written_includes_match_committed():
    folder = CASES / "post_stim_written"
    shutil.rmtree(folder, ignore_errors=True)
    assert stimulus.main(["--out", str(folder)]) == 0
    for bench in stimulus.BENCHES:
        assert (folder / f"{bench}.inc").read_text() == (STIM / f"{bench}.inc").read_text()
    assert stimulus.main(["--check", "--out", str(folder)]) == 0
