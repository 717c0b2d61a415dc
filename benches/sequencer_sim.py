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

FIGURE = re.compile(r"(?P<name>[a-z_]+) = (?P<value>-?\d+)")
FAILURE = re.compile(r"fail edge=\d+ .*|\d+ more failures not printed")
DONE = "done"


class SimulationError(RuntimeError):
    pass


def compile_testbench(workdir, top, sources, name=None):
    """Compile sources with Icarus into workdir, which also holds any include; the program and CPU seconds."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or top
    program = workdir / f"{name}.vvp"
    program.unlink(missing_ok=True)
    code, cpu_s, text = measure.run_tool([IVERILOG, "-g2012", "-I", workdir, "-s", top, "-o", program, *sources],
                            workdir, f"{name}.compile.log")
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
