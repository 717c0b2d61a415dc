import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STIM = ROOT / "benches" / "stim"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import sequencer_sim  # noqa: E402
import stimulus  # noqa: E402
from test_stimulus import read_sources, transitions  # noqa: E402

INPUTS = ["por_n", "rst_n", "req", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]
EDGE_LINE = re.compile(r"edge (\d+) ce=([01x]) we=([01x]) ref=([01x]) a=([01x]{4}) d=([01x]{16})")


def events(tracks, shift_ns=0.0):
    """Each track's level changes at the middle of its ramp, the user's pins moved by shift_ns."""
    changes = []
    for name, points in tracks.items():
        changes.append((0.0, name, int(points[0][1])))
        for start, end in transitions(points):
            delay = 0.0 if name == "clk" else shift_ns
            changes.append((0.5 * (start + end) + delay, name, int(dict(points)[end])))
    return sorted(changes)


def verilog_bench(changes):
    lines = ["`timescale 1ns / 1ps", "module schedule;", "    reg clk;"]
    lines += [f"    reg {name};" for name in INPUTS]
    lines += [
        "    wire ready, ce, we_core, ref_core;",
        "    wire [3:0] a;",
        "    wire [15:0] d;",
        "    integer edge_count = 0;",
        "    refresh_sequencer sequencer (.clk(clk), .por_n(por_n), .rst_n(rst_n), .req(req), .we(we),",
        "        .addr({addr3, addr2, addr1, addr0}),",
        "        .din({" + ", ".join(f"din{bit}" for bit in reversed(range(16))) + "}),",
        "        .ready(ready), .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d));",
        "",
        "    // the outputs move in the nonblocking region, so this prints what the macro captures",
        "    always @(posedge clk) begin",
        '        $display("edge %0d ce=%b we=%b ref=%b a=%b d=%b", edge_count, ce, we_core, ref_core, a, d);',
        "        edge_count = edge_count + 1;",
        "    end",
        "",
        "    initial begin",
    ]
    now = 0.0
    for time, name, value in changes:
        if time > now:
            lines.append(f"        #{time - now:.3f};")
            now = time
        lines.append(f"        {name} = 1'b{value};")
    lines += ["        #20 $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_rtl(name, changes):
    folder = CASES / f"sequencer_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "schedule.v"
    bench.write_text(verilog_bench(changes))
    binary = folder / "schedule.vvp"
    done = subprocess.run(["iverilog", "-g2012", *sequencer_sim.KIT_DEFINES, "-o", str(binary), str(bench),
                           *map(str, sequencer_sim.rtl_sources())],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return parse_edges(done.stdout)


def parse_edges(text):
    edges = []
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        match = EDGE_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed line {line!r}")
        if int(match.group(1)) != len(edges):
            raise ValueError(f"edge {match.group(1)} out of order")
        ce, we, ref, a, d = match.groups()[1:]
        edges.append({"ce": ce, "we": we, "ref": ref, "a": a[::-1], "d": d[::-1]})
    if not edges:
        raise ValueError("no edge printed")
    return edges


def mismatches(ops, edges):
    """Macro-side pins at every edge against the operation the stimulus expects there, a and d LSB first."""
    if len(edges) < len(ops):
        return [f"{len(edges)} edges printed, {len(ops)} expected"]
    wrong = []
    for k, (op, pins) in enumerate(zip(ops, edges)):
        if op.kind == "unknown":
            if "x" not in pins["ce"]:
                wrong.append(f"edge {k}: ce {pins['ce']} before the reset")
            continue
        levels = stimulus.pin_levels(op, 16)
        want = {"ce": str(levels["ce"]), "we": str(levels["we"]), "ref": str(levels["ref"])}
        if levels["ce"]:
            want["a"] = "".join(str(levels[f"a{bit}"]) for bit in range(4))
        if levels["we"]:
            want["d"] = "".join(str(levels[f"d{bit}"]) for bit in range(16))
        for name, value in want.items():
            if pins[name] != value:
                wrong.append(f"edge {k} ({op.kind} of row {op.row}): {name} {pins[name]}, not {value}")
    return wrong


@pytest.mark.parametrize("bench", sorted(stimulus.SEQUENCED))
def test_rtl_gives_expected_core_operations(bench):
    tracks = read_sources((STIM / f"{bench}.inc").read_text())
    assert sorted(tracks) == sorted(["clk"] + INPUTS)
    edges = run_rtl(bench, events(tracks))
    ops, _, _ = stimulus.timeline(bench)
    assert len(edges) == len(ops)
    assert mismatches(ops, edges) == []
    assert [k for k, pins in enumerate(edges) if pins["ref"] == "1"] == [16, 31, 46, 61]


@pytest.mark.parametrize("bench", sorted(stimulus.SEQUENCED))
def test_schedule_shifted_one_cycle_fails(bench):
    tracks = read_sources((STIM / f"{bench}.inc").read_text())
    edges = run_rtl(f"{bench}_late", events(tracks, stimulus.PERIOD_NS))
    ops, _, _ = stimulus.timeline(bench)
    wrong = mismatches(ops, edges)
    assert len(wrong) > 20, wrong


def test_expected_shifted_one_cycle_fails():
    tracks = read_sources((STIM / "workload.inc").read_text())
    edges = run_rtl("workload_early", events(tracks))
    ops, _, _ = stimulus.timeline("workload")
    assert len(mismatches(ops[:1] + ops[2:] + ops[-1:], edges)) > 20


@pytest.mark.parametrize("text", [
    "",
    "edge 0 ce=1 we=0 ref=0 a=0000 d=0000",
    "edge 1 ce=1 we=0 ref=0 a=0000 d=0000000000000000",
])
def test_garbled_rtl_output_fails(text):
    with pytest.raises(ValueError):
        parse_edges(text)


def cosim_nodes():
    """Input and output nodes of the d_cosim instance in the checkerboard deck, in order."""
    text = (ROOT / "benches" / "checkerboard.sp").read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line.split()[:1] == ["aseq"]]
    assert len(lines) == 1, lines
    match = re.fullmatch(r"aseq \[([^\]]*)\]\s+\[([^\]]*)\] sequencer", lines[0].strip())
    assert match, lines[0]
    return match.group(1).split(), match.group(2).split()


def test_cosim_wrapper_follows_the_deck():
    inputs, outputs = cosim_nodes()
    names = ["clk"] + INPUTS
    assert inputs == [f"{name}_bit" for name in names]
    core = ["ce", "we_core", "ref_core"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
    assert outputs == [f"{name}_bit" for name in ["ready"] + core]

    # d_cosim fills each vector from its left end, in the deck's order
    wrapper = (ROOT / "benches" / "sequencer_cosim.sv").read_text()
    assert f"input  wire [0:{len(inputs) - 1}] pins_in" in wrapper
    assert f"output wire [0:{len(outputs) - 1}] pins_out" in wrapper
    request = {"por_n": 1, "rst_n": 1, "req": 1, "we": 1, "addr1": 1, "addr3": 1, "din0": 1, "din15": 1}
    driven = "".join(str(request.get(name, 0)) for name in names[1:])
    folder = CASES / "sequencer_wrapper"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wrapper_tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule wrapper_tb;\n"
        f"    reg [0:{len(inputs) - 1}] pins_in;\n    wire [0:{len(outputs) - 1}] pins_out;\n"
        "    sequencer_cosim dut (.pins_in(pins_in), .pins_out(pins_out));\n"
        "    initial begin\n"
        f"        pins_in = {len(inputs)}'b0; #5 pins_in[0] = 1; #5 pins_in[0] = 0;\n"
        f"        pins_in[1:{len(inputs) - 1}] = {len(inputs) - 1}'b{driven}; #5 pins_in[0] = 1; #1\n"
        '        $display("out %b", pins_out);\n        $finish;\n    end\nendmodule\n')
    binary = folder / "wrapper.vvp"
    done = subprocess.run(["iverilog", "-g2012", *sequencer_sim.KIT_DEFINES, "-o", str(binary),
                           str(ROOT / "benches" / "sequencer_cosim.sv"), *map(str, sequencer_sim.rtl_sources()),
                           str(folder / "wrapper_tb.v")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    printed = re.findall(r"^out ([01x]+)$", done.stdout, re.M)
    assert printed, done.stdout
    got = dict(zip(["ready"] + core, printed[0]))
    high = {"ready", "ce", "we_core", "a1", "a3", "d0", "d15"}
    assert got == {name: "1" if name in high else "0" for name in ["ready"] + core}
