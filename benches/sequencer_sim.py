#!/usr/bin/env python3
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "refresh_sequencer.sv"
MODEL = ROOT / "model" / "edram_model.sv"
TESTBENCHES = ROOT / "rtl" / "tb"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

# the kit's functional cell models, with no timing
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}

FIGURE = re.compile(r"(?P<name>[a-z_]+) = (?P<value>-?\d+)")
FAILURE = re.compile(r"fail edge=\d+ .*|\d+ more failures not printed")
DONE = "done"


class SimulationError(RuntimeError):
    pass


def kit_cells():
    """The kit's Verilog models of its standard cells, read where PDK_ROOT holds them."""
    root = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"the kit's cell models are missing ({', '.join(missing)}), and the sequencer's RTL "
                              "needs them; set PDK_ROOT to the folder that holds sky130A")
    return paths


def rtl_sources(rtl=RTL):
    return [rtl, *kit_cells()]


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def clock_gate_cells():
    """Every clock gate of the kit (a cell with a GCLK output), with its enable pins."""
    text = kit_cells()[1].read_text(errors="replace")
    cells = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\(([^;]*?)\);", text, flags=re.M):
        pins = {pin.strip() for pin in match[2].split(",")}
        if "GCLK" in pins:
            cells.setdefault(match[1], set()).update(pins - POWER_PINS - {"GCLK", "CLK"})
    if not cells:
        raise SimulationError(f"no clock gate found among the cells of {kit_cells()[1]}")
    return {cell: sorted(pins) for cell, pins in cells.items()}


def clock_gates(rtl=RTL):
    """Instances of the kit's clock gates in the RTL: (instance, cell, enable pins) for each."""
    cells = clock_gate_cells()
    text = strip_comments(pathlib.Path(rtl).read_text())
    gates = [(match[2], match[1], cells[match[1]])
             for match in re.finditer(r"\b(\w+)\s+(\w+)\s*\(", text) if match[1] in cells]

    # every mention of a gate cell must be an instance that the pattern read, so none is left out
    mentions = sum(len(re.findall(rf"\b{cell}\b", text)) for cell in cells)
    if mentions != len(gates):
        raise SimulationError(f"{rtl} names a clock gate cell {mentions} times, but only {len(gates)} read "
                              "as plain instances")
    return gates


def compile_testbench(workdir, top, sources, name=None, defines=()):
    """Compile sources with Icarus into workdir, which also holds any include; the program and CPU seconds."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or top
    program = workdir / f"{name}.vvp"
    program.unlink(missing_ok=True)
    code, cpu_s, text = measure.run_tool([IVERILOG, "-g2012", *defines, "-I", workdir, "-s", top, "-o", program,
                                          *sources], workdir, f"{name}.compile.log")
    if code != 0 or not program.exists():
        raise SimulationError(f"iverilog exited {code} on {top}:\n{text}")
    return program, cpu_s


def simulate(program, workdir, plusargs, name):
    """Run a compiled testbench with +key=value arguments; its output and CPU seconds."""
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    code, cpu_s, text = measure.run_tool([VVP, "-n", program, *arguments], workdir, f"{name}.log")
    if code != 0 or "FATAL" in text:
        raise SimulationError(f"vvp exited {code} on {name}:\n{text[-4000:]}")
    return text, cpu_s


def figures(text, names):
    """The integer figures that a testbench prints once each before its done line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if DONE not in lines:
        raise SimulationError("the testbench output has no done line, so it did not finish")
    lines = lines[:lines.index(DONE)]
    values = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        if match["name"] in values:
            raise SimulationError(f"{match['name']} is printed twice")
        values[match["name"]] = int(match["value"])

    # a figure line that the pattern missed is garbled, not absent
    for name in names:
        if name not in values:
            garbled = [line for line in lines if line.startswith(f"{name} ")]
            if garbled:
                raise SimulationError(f"garbled line for {name}: {garbled[0]!r}")
            raise SimulationError(f"no line for {name}")
    return {name: values[name] for name in names}


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if FAILURE.fullmatch(line.strip())]
