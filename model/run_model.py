#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import edram_params  # noqa: E402
import stimulus  # noqa: E402

SOURCES = [HERE / "edram_model.sv", HERE / "model_tb.sv"]
INCLUDE = "edram_params.svh"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
WIDTH = 16

# checkpoints of the retention run: 1 us growing by 10% a step, the last near 100 ms
FIRST_CHECKPOINT_US = 1.0
CHECKPOINT_RATIO = 1.1
CHECKPOINTS = 122
RETENTION_WORD = 0x5555

LINE = re.compile(
    r"cycle=(?P<cycle>\d+) kind=(?P<kind>read|refresh) row=(?P<row>\d+) "
    r"q=(?P<q>[01xzXZ]{16}) sensed=(?P<sensed>[01xzXZ]{16}) "
    r"rbl=(?P<rbl>[^ ]+) q_ns=(?P<q_ns>[^ ]+)"
)
DONE = re.compile(r"done cycles=(\d+)")
NUMBER = re.compile(r"[-+]?\d+\.\d+")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Hold:
    """A clock stopped for ns after an idle cycle, as stimulus.Op("hold") with its own length."""
    ns: float
    kind: str = "hold"
    row: int = 0
    word: int = 0


def ops_text(ops, hold_ns):
    lines = []
    for op in ops:
        if op.kind == "hold":
            lines.append(f"hold 0 0 {getattr(op, 'ns', hold_ns):.6f}")
        elif op.kind in ("write", "read", "refresh"):
            if not 0 <= op.row < stimulus.ROWS or not 0 <= op.word <= stimulus.ALL_ONES:
                raise ValueError(f"operation out of range: {op}")
            lines.append(f"{op.kind} {op.row} {op.word} 0")
        else:
            raise ValueError(f"unknown operation {op.kind!r}")
    return "\n".join(lines) + "\n"


def compile_model(workdir, params, sources=SOURCES):
    workdir = pathlib.Path(workdir)
    edram_params.write_params(workdir / INCLUDE, params)
    program = workdir / "edram_model.vvp"
    program.unlink(missing_ok=True)
    result = subprocess.run(
        [IVERILOG, "-g2012", "-I", str(workdir), "-s", "model_tb", "-o", str(program), *map(str, sources)],
        capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def simulate(program, workdir, name, ops, hold_ns=0.0):
    """Results lines of one run, and the cpu seconds vvp took."""
    workdir = pathlib.Path(workdir)
    ops_path = workdir / f"{name}.ops"
    results_path = workdir / f"{name}.results"
    ops_path.write_text(ops_text(ops, hold_ns))
    results_path.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([VVP, "-n", str(program), f"+ops={ops_path}", f"+results={results_path}"],
                            cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed on {name}:\n{result.stdout}{result.stderr}")
    if not results_path.exists():
        raise ModelError(f"vvp wrote no results for {name}")
    return results_path.read_text(), cpu_s


def numbers(text, where, blanks):
    values = []
    for field in text.split(","):
        if blanks and field == "-":
            values.append(None)
        elif NUMBER.fullmatch(field):
            values.append(float(field))
        else:
            raise ModelError(f"{where}: garbled value {field!r}")
    if len(values) != WIDTH:
        raise ModelError(f"{where}: {len(values)} values, not {WIDTH}")
    return values


def parse_results(text, ops):
    """One record per read or refresh of ops, in order, with every bit known."""
    lines = text.splitlines()
    sensing = [(k, op) for k, op in enumerate(ops) if op.kind in ("read", "refresh")]
    if not lines or not DONE.fullmatch(lines[-1]) or int(DONE.fullmatch(lines[-1]).group(1)) != len(ops):
        raise ModelError(f"results end without a done line for {len(ops)} cycles")
    body = lines[:-1]
    if len(body) != len(sensing):
        raise ModelError(f"{len(body)} results lines for {len(sensing)} reads and refreshes")

    records = []
    read_before = False
    for line, (k, op) in zip(body, sensing):
        match = LINE.fullmatch(line)
        if not match:
            raise ModelError(f"garbled results line: {line!r}")
        where = f"cycle {k}"
        if (int(match["cycle"]), match["kind"], int(match["row"])) != (k, op.kind, op.row):
            raise ModelError(f"{where}: results line is for another operation: {line!r}")
        # q is unknown from power-up to the first user read, and a refresh before it does not load q
        for name in ("q", "sensed"):
            unknown = re.search(r"[xzXZ]", match[name])
            if unknown and (name == "sensed" or read_before or op.kind == "read"):
                raise ModelError(f"{where}: unknown value on {name}: {match[name]}")
        read_before = read_before or op.kind == "read"
        records.append({
            "cycle": k,
            "kind": op.kind,
            "row": op.row,
            "q": int(match["q"], 2) if read_before else None,
            "sensed": int(match["sensed"], 2),
            "rbl_v": numbers(match["rbl"], where, blanks=False),
            "q_ns": numbers(match["q_ns"], where, blanks=True),
        })
    return records


def bit_errors(records, sensed):
    errors = 0
    for record in records:
        if record["kind"] == "read":
            errors += bin((record["q"] ^ sensed[record["cycle"]]) & stimulus.ALL_ONES).count("1")
    return errors


def q_hold_errors(records, held):
    errors = 0
    for record in records:
        if record["kind"] == "refresh" and record["q"] is not None:
            errors += bin(record["q"] ^ held[record["cycle"]]).count("1")
    return errors


def margin_mv(records, sensed, vref):
    """Worst distance of RBL from VREF at SAE, on the side each stored bit needs (negative reads wrong)."""
    margins = []
    for record in records:
        word = sensed[record["cycle"]]
        for bit, level in enumerate(record["rbl_v"]):
            margins.append((vref - level if (word >> bit) & 1 else level - vref) * 1e3)
    if not margins:
        raise ModelError("no read or refresh, so no margin was measured")
    return min(margins)


def access_ns(records, sensed):
    """Latest change of Q after the edge, over every bit a user read must change."""
    times = []
    before = None
    for record in records:
        if record["kind"] != "read":
            continue
        want = sensed[record["cycle"]]
        for bit, t in enumerate(record["q_ns"]):
            changes = before is None or (before >> bit) & 1 != (want >> bit) & 1
            if changes and t is not None and (record["q"] >> bit) & 1 == (want >> bit) & 1:
                times.append(t)
        before = record["q"]
    if not times:
        raise ModelError("no read changed q, so no access time was measured")
    return max(times)


def retention_ops():
    """Rows of alternating 1s and 0s with every write bitline left opposite, read at each checkpoint."""
    ops = [stimulus.Op("write", row, RETENTION_WORD) for row in range(stimulus.ROWS - 1)]
    ops.append(stimulus.Op("write", stimulus.ROWS - 1, RETENTION_WORD ^ stimulus.ALL_ONES))

    # the hold cycle's edge closes the last write and the checkpoints count from it; the early
    # checkpoints come closer together than a group of reads takes, so they wait for the group before
    elapsed_ns = 0.0
    groups = []
    for step in range(CHECKPOINTS):
        checkpoint_ns = max(FIRST_CHECKPOINT_US * CHECKPOINT_RATIO ** step * 1e3, elapsed_ns + stimulus.PERIOD_NS)
        ops.append(Hold(checkpoint_ns - elapsed_ns - stimulus.PERIOD_NS))
        first = len(ops)
        ops += [stimulus.Op("read", row) for row in range(stimulus.ROWS)]
        groups.append((checkpoint_ns / 1e3, range(first, len(ops))))
        elapsed_ns = checkpoint_ns + stimulus.ROWS * stimulus.PERIOD_NS
    return ops, groups


def retention_run(program, workdir):
    ops, groups = retention_ops()
    text, cpu_s = simulate(program, workdir, "retention", ops)
    records = {record["cycle"]: record for record in parse_results(text, ops)}
    sensed, _ = stimulus.expected(ops)
    result = {"retention_cpu_s": cpu_s}
    last = None
    for checkpoint_us, cycles in groups:
        wrong = [(records[k]["row"], bit) for k in cycles for bit in range(WIDTH)
                 if (records[k]["q"] ^ sensed[k]) >> bit & 1]
        if wrong:
            # a bit wrong at the first checkpoint holds for no checkpoint at all
            result["retention_us"] = 0.0 if last is None else last
            result["retention_fail_row"], result["retention_fail_bit"] = wrong[0]
            return result
        last = checkpoint_us
    result["retention_reached_us"] = last
    return result


def run(params, workdir, ops, retention=True, hold_ns=0.0):
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    values = edram_params.checked(params)
    program = compile_model(workdir, params)

    text, cpu_s = simulate(program, workdir, "ops", ops, hold_ns)
    records = parse_results(text, ops)
    sensed, held = stimulus.expected(ops)
    result = {
        "access_ns": access_ns(records, sensed),
        "margin_mv": margin_mv(records, sensed, values["vref"]),
        "bit_errors": bit_errors(records, sensed),
        "q_hold_errors": q_hold_errors(records, held),
        "cpu_s": cpu_s,
    }
    if retention:
        result.update(retention_run(program, workdir))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the real-number model for one parameter set")
    parser.add_argument("params", help="parameter set as JSON")
    parser.add_argument("--bench", default="read_access",
                        choices=sorted(name for name in stimulus.BENCHES if name not in stimulus.INITIAL))
    parser.add_argument("--workdir", default="build/model")
    parser.add_argument("--no-retention", action="store_true")
    args = parser.parse_args(argv)
    params = json.loads(pathlib.Path(args.params).read_text())
    ops = stimulus.BENCHES[args.bench][0]()

    # the model has no idle cycle, so a sequenced bench starts at the sequencer's first request
    if args.bench in stimulus.SEQUENCED:
        ops = ops[2:]
    figures = run(params, args.workdir, ops, retention=not args.no_retention,
                  hold_ns=stimulus.HOLD_NS.get(args.bench, 0.0))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
