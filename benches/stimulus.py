#!/usr/bin/env python3
import argparse
import pathlib
import random
import sys
from dataclasses import dataclass

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
INPUT_DELAY_NS = 5.0
EDGE_NS = 0.2
SOURCE_OHMS = 500
ROWS = 16
ALL_ONES = 0xFFFF
REFRESH_EVERY = 15
WORKLOAD_SEED = 20261224
HOLD_NS = {"retention": 10000.0, "retention_40us": 40000.0}
GRID_NS = 0.25
GRID_BEFORE_NS = 0.5
GRID_AFTER_NS = 4.0
RETENTION_ROWS = 8
RETENTION_WORD = 0b01


@dataclass(frozen=True)
class Op:
    kind: str
    row: int = 0
    word: int = 0


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def checkerboard_user_ops():
    # the pattern is read one cycle behind its writes, so every read follows a change of address
    ops = []
    pattern = 0xAAAA
    for row in range(ROWS):
        ops.append(Op("write", row, checker_word(pattern, row)))
        if row > 0:
            ops.append(Op("read", row - 1))
    ops.append(Op("read", ROWS - 1))

    # the inverse is read straight after its own write, where a cell that held a 1 leaves
    # the node between its read devices at 0 V to share with the bitline on a read of 0
    pattern ^= ALL_ONES
    for row in range(ROWS):
        ops.append(Op("write", row, checker_word(pattern, row)))
        ops.append(Op("read", row))
    return ops


def checker_word(pattern, row):
    return pattern if row % 2 == 0 else pattern ^ ALL_ONES


def workload_user_ops(seed=WORKLOAD_SEED):
    draw = random.Random(seed)

    def word():
        return draw.randrange(1, ALL_ONES)

    def write(row, value=None):
        return Op("write", row, word() if value is None else value)

    opposite = word()
    user = [
        write(0), write(1), Op("read", 0), write(2), Op("read", 1), write(3), Op("read", 2),
        write(4), Op("read", 3), write(5), Op("read", 4),
        write(6, opposite), write(7, opposite ^ ALL_ONES), write(0, ALL_ONES),
        Op("read", 0), write(8), Op("read", 5), write(9), Op("read", 6), write(10), Op("read", 7),
        write(11), Op("read", 8), write(12), Op("read", 9), write(13), Op("read", 10), Op("read", 11),
        Op("read", 1), write(14), Op("read", 12), write(15), Op("read", 13), write(0), Op("read", 14),
        write(1), Op("read", 15), write(2), Op("read", 0), write(3), Op("read", 1), write(4),
        Op("read", 2), write(5), Op("read", 3), write(6), Op("read", 4), write(7), Op("read", 5),
        write(8), Op("read", 6), write(9), Op("read", 7), write(10), Op("read", 8), Op("read", 9),
        Op("read", 3), write(11), Op("read", 10), write(12), Op("read", 11), write(13), Op("read", 12),
        write(14),
    ]
    return user


def with_refresh(user):
    ops = []
    pointer = 0
    pending = list(user)
    while pending:
        if len(ops) % REFRESH_EVERY == REFRESH_EVERY - 1:
            ops.append(Op("refresh", pointer))
            pointer = (pointer + 1) % ROWS
        else:
            ops.append(pending.pop(0))
    return ops


def sequenced(user):
    """Operations the macro captures behind the refresh sequencer, edge by edge from the reset edge.

    At the reset edge the macro captures whatever the sequencer held before it, and at the next
    edge the idle outputs of the reset. A request taken at edge k reaches the macro at edge k + 1,
    and the first refresh edge is the 15th after the reset edge, so from edge 2 on the macro sees
    exactly the user's operations with a refresh in every 15th slot.
    """
    return [Op("unknown"), Op("idle")] + with_refresh(user)


def checkerboard_ops():
    return sequenced(checkerboard_user_ops())


def workload_ops():
    return sequenced(workload_user_ops())


def user_ops(ops):
    """The request on the user's pins at each edge of a sequenced bench.

    A request stays on the pins from the edge after the one that took the previous request, so it
    is held through the cycle where READY is low and taken at the edge after the refresh slot.
    """
    requests = []
    for k in range(len(ops)):
        later = [op for op in ops[k + 1:] if op.kind != "refresh"]
        requests.append(later[0] if later and later[0].kind in ("write", "read") else Op("idle"))
    return requests


def read_access_ops():
    # rows 5 and 10 differ in every address bit, two rising and two falling, which reads about
    # 20 ps slower than rows 15 and 0; row 5 is then rewritten with 0s and read at once
    return [
        Op("write", 5, ALL_ONES), Op("write", 10, 0),
        Op("read", 5), Op("read", 10), Op("read", 5),
        Op("write", 5, 0), Op("read", 5),
    ]


def retention_ops():
    ops = [Op("write", row, RETENTION_WORD) for row in range(RETENTION_ROWS)]

    # the last write leaves each write bitline opposite to what its column holds
    ops.append(Op("write", ROWS - 1, RETENTION_WORD ^ 0b11))
    ops.append(Op("hold"))
    ops += [Op("read", row) for row in range(RETENTION_ROWS)]
    return ops


# rows that start from decayed levels set by the refresh bench, column 0 first
DECAYED = {0: 0b01, 1: 0b10, 2: 0b01, 3: 0b10}
FRESH_ROW = 8


def refresh_ops():
    ops = [Op("refresh", row) for row in sorted(DECAYED)]

    # fresh 1s for the reference level, and a data register that differs from every refreshed word
    ops.append(Op("write", FRESH_ROW, 0b11))
    ops += [Op("read", row) for row in sorted(DECAYED)]
    return ops


BENCHES = {
    "checkerboard": (checkerboard_ops, 16),
    "workload": (workload_ops, 16),
    "read_access": (read_access_ops, 16),
    "retention": (retention_ops, 2),
    "retention_40us": (retention_ops, 2),
    "refresh": (refresh_ops, 2),
}

INITIAL = {"refresh": DECAYED}

# benches whose user-side pins drive the refresh sequencer in front of the macro
SEQUENCED = {"checkerboard", "workload"}


def timeline(bench):
    ops = BENCHES[bench][0]()
    hold = HOLD_NS.get(bench, 0.0)
    edges = []
    t = FIRST_EDGE_NS
    for op in ops:
        edges.append(t)
        t += PERIOD_NS + (hold if op.kind == "hold" else 0.0)
    return ops, edges, t


def expected(ops, initial=None):
    """Per cycle: the word a read or refresh must sense, and the Q the macro holds at the cycle end."""
    memory = dict(initial or {})
    q = None
    sensed = []
    held = []
    for op in ops:
        value = None
        if op.kind == "unknown":
            # the macro may have written any row and driven any word
            memory.clear()
            q = None
        elif op.kind == "write":
            memory[op.row] = op.word
        elif op.kind in ("read", "refresh"):
            if op.row not in memory:
                raise ValueError(f"row {op.row} is read before it is written")
            value = memory[op.row]
            if op.kind == "read":
                q = value
        sensed.append(value)
        held.append(q)
    return sensed, held


def pin_levels(op, width):
    active = op.kind in ("write", "read", "refresh")
    levels = {
        "ce": int(active),
        "we": int(op.kind == "write"),
        "ref": int(op.kind == "refresh"),
    }
    for bit in range(4):
        levels[f"a{bit}"] = (op.row >> bit) & 1 if active else 0
    for bit in range(width):
        levels[f"d{bit}"] = (op.word >> bit) & 1 if op.kind == "write" else 0
    return levels


def user_pin_levels(op, reset):
    active = op.kind in ("write", "read")

    # the power-on reset and the warm reset fall together at the first edge
    levels = {
        "por_n": int(not reset),
        "rst_n": int(not reset),
        "req": int(active),
        "we": int(op.kind == "write"),
    }
    for bit in range(4):
        levels[f"addr{bit}"] = (op.row >> bit) & 1 if active else 0
    for bit in range(16):
        levels[f"din{bit}"] = (op.word >> bit) & 1 if op.kind == "write" else 0
    return levels


def pin_schedule(bench):
    """Pin levels at each edge: the macro's own pins, or the sequencer's user side."""
    ops, edges, stop = timeline(bench)
    if bench in SEQUENCED:
        levels = [user_pin_levels(op, k == 0) for k, op in enumerate(user_ops(ops))]
    else:
        width = BENCHES[bench][1]
        levels = [pin_levels(op, width) for op in ops]
    return ops, edges, stop, levels


def pwl(points):
    return " ".join(f"{t:.3f}n {'{vdd}' if level else '0'}" for t, level in points)


def include_text(bench):
    ops, edges, stop, schedule = pin_schedule(bench)
    names = list(schedule[0])
    points = {name: [] for name in names}
    for levels, edge in zip(schedule, edges):
        change = max(edge - PERIOD_NS + INPUT_DELAY_NS, 0.0)
        for name in names:
            track = points[name]
            if not track:
                track.append((0.0, levels[name]))
            elif track[-1][1] != levels[name]:
                track.append((change, track[-1][1]))
                track.append((change + EDGE_NS, levels[name]))

    lines = [f"* generated by benches/stimulus.py for the {bench} bench, do not edit"]
    clock = clock_points(ops, edges, stop)
    lines.append(f"vclk clk_src 0 pwl({pwl(clock)})")
    lines.append("rclk clk_src clk 200")
    for name in names:
        lines.append(f"vin_{name} {name}_src 0 pwl({pwl(points[name])})")
        lines.append(f"rin_{name} {name}_src {name} {SOURCE_OHMS}")
    if bench in HOLD_NS:
        lines += step_grid(ops, edges)
    lines.append(f".csparam tstop={stop + 2.0:.3f}e-9")
    return "\n".join(lines) + "\n"


def step_grid(ops, edges):
    """A source with a corner every 0.25 ns through each read phase, which holds the solver's step there.

    The hold runs with a coarse step limit, and a step of that size across the latch's regeneration
    resolves the decision wrongly. After each corner ngspice cuts its next step to a tenth of the
    distance to the following corner and then at most doubles it, so the steps between two corners
    run from about 0.025 to 0.13 ns, near those of a 0.1 ns limit.
    """
    times = []
    for op, edge in zip(ops, edges):
        if op.kind in ("read", "refresh"):
            start = edge - GRID_BEFORE_NS
            times += [start + GRID_NS * n for n in range(int(round((GRID_BEFORE_NS + GRID_AFTER_NS) / GRID_NS)) + 1)]
    points = [f"{t:.3f}n 0" for t in times]
    lines = ["vgrid grid 0 pwl(0 0"]
    for first in range(0, len(points), 40):
        lines.append("+ " + " ".join(points[first:first + 40]))
    lines[-1] += ")"
    lines.append("rgrid grid 0 1meg")
    return lines


def clock_points(ops, edges, stop):
    # a hold is an idle cycle after which the clock stays low, so the wordlines stay idle
    points = [(0.0, 0)]
    for op, edge in zip(ops, edges):
        rise = edge - EDGE_NS / 2
        fall = rise + PERIOD_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stimulus includes of the memory benches")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent / "stim"))
    parser.add_argument("--check", action="store_true", help="fail if a committed include differs")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    stale = []
    for bench in BENCHES:
        path = out / f"{bench}.inc"
        text = include_text(bench)
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            out.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if stale:
        print("stale stimulus: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
