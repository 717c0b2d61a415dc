import functools
import math
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

NS = 1e-9
ROWS = 16
COLUMNS = 16

# cycles of the timing deck, all on row 15: a write of 0, a read, a write of 1, idle. The first write
# takes the node from whatever the operating point left to a 0, and the write of 1 starts from that 0
EDGES_NS = [10.0, 30.0, 50.0, 70.0]
READ_EDGE_NS = 30.0
WRITE_EDGE_NS = 50.0

# differences at the latch input for the decision sweep, in V; with the two late cases they make
# the 16 latches that fire together on vref in the macro
DECISION_DV = [0.01, 0.02, 0.03, 0.06, 0.1, 0.15, 0.3]
SAE_AT_NS = 2.0

# the latch's offset is tens of millivolts, so a wrong decision above this is a fault
OFFSET_BOUND_V = 0.1
QEN_LATE_NS = 2.0

# written levels are read this long after the edge that closes the write
WRITE_SAMPLE_NS = 2.0

# table steps
SN_STEP_V = 0.05
RBL_STEP_V = 0.1

# known currents for the capacitances
CAP_START_NS = 0.5
CAP_DRAIN_UA = 20.0
SN_CHARGE_UA = 3.0


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    header: str
    netlist: str
    folder: pathlib.Path
    cpu_seconds: float = 0.0

    @classmethod
    def from_env(cls, folder=None):
        env = os.environ
        for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not env.get(key):
                raise RuntimeError(f"{key} is not set, so the corner to characterise is unknown")
        return cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"]),
                   env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], pathlib.Path(folder or env["SIGNOFF_DIR"]))


def spice(corner, name, body, includes=()):
    """Write a deck into its own folder under the corner's, run it in ngspice, return the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [body.splitlines()[0], f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += body.splitlines()[1:]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    code, cpu_seconds, text = measure.run_ngspice(folder)
    corner.cpu_seconds += cpu_seconds
    if code != 0:
        raise RuntimeError(f"ngspice exited {code} on {deck}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise RuntimeError(f"{folder / 'ngspice.log'}: {marker!r} in the ngspice log")
    return folder


def waves(folder, name="waves.txt"):
    return measure.read_waves(folder / name)


def crossing_ns(run, node, level, direction, after_ns, before_ns, origin_ns):
    t = measure.crossing(run, node, level, direction, after_ns * NS, before_ns * NS)
    if t is None:
        raise RuntimeError(f"{run.path}: {node} does not {direction} through {level:.3f} V "
                           f"between {after_ns} and {before_ns} ns")
    return t / NS - origin_ns


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {level}" for t, level in points) + ")"


def clock_source():
    points = [(0, 0)]
    for edge in EDGES_NS:
        points += [(edge - 0.1, 0), (edge + 0.1, "{vdd}"), (edge + 9.9, "{vdd}"), (edge + 10.1, 0)]
    return f"vclk clk_src 0 {pwl(points)}\nrclk clk_src clk 200"


def pin_source(name, levels):
    """A pin that takes levels[k] for the cycle of EDGES_NS[k], changing 15 ns before its edge."""
    points = [(0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            change = EDGES_NS[k] - 15.0
            points += [(change, levels[k - 1]), (change + 0.2, levels[k])]
    return f"vin_{name} {name}_src 0 {pwl(points)}\nrin_{name} {name}_src {name} 500"


@functools.lru_cache(maxsize=None)
def ports(block):
    """Port names of a block, from its schematic, so that instances follow the schematic's order."""
    path = ROOT / ("netlist" if block == "edram_column" else "cells") / f"{block}.spice"
    words = []
    for line in path.read_text().splitlines():
        if words and not line.startswith("+"):
            break
        if line.lower().startswith(f".subckt {block} ") or (words and line.startswith("+")):
            words += line.lstrip("+").split()
    if not words:
        raise RuntimeError(f"{path}: no .subckt {block}")
    return tuple(words[2:])


def instance(name, block, **nets):
    """An instance line with its nets given by port name; vdd and vss default to the supplies."""
    nets = {"vdd": "vdd", "vss": "0", **nets}
    missing = [port for port in ports(block) if port not in nets]
    if missing:
        raise RuntimeError(f"{name}: no net for port {', '.join(missing)} of {block}")
    return f"{name} " + " ".join(nets[port] for port in ports(block)) + f" {block}"


def timing_deck():
    high, low = "{vdd}", 0
    pins = {
        "ce": [high, high, high, low],
        "we": [high, low, high, low],
        "ref": [low, low, low, low],
        "a0": [high, high, high, high],
        "a1": [high, high, high, high],
        "a2": [high, high, high, high],
        "a3": [high, high, high, high],
        "d": [low, low, high, high],
    }
    lines = ["read and write timing of the control block with its real loads", "",
             "vsup vdd 0 {vdd}", "vref_src vref 0 {vref}", "vrbl rbl_held 0 {vdd}", "",
             "* bench inputs", clock_source()]
    lines += [pin_source(name, levels) for name, levels in pins.items() if name != "d"]
    lines.append(pin_source("d", pins["d"]).splitlines()[0])
    lines += ["", "* control, decoder and wordline drivers",
              "xctl clk ce we ref a0 a1 a2 a3 ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b clkr pre_b rden sae qen wen wren sel"
              " vdd 0 timing_control",
              "xdec ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b " + " ".join(f"rowb{r}" for r in range(ROWS)) + " vdd 0 row_decoder"]
    lines += [f"xwl{r} rowb{r} rden wren rwl{r} wwl{r} vdd 0 wordline_driver" for r in range(ROWS)]

    # row 15 carries its 16 cells, column 0's write bitline its 16 cells
    lines += ["", "* cells on row 15 and on column 0's write bitline"]
    for column in range(COLUMNS):
        wbl = "wbl0" if column == 0 else "wbl_idle"
        lines.append(instance(f"xc{column}", "edram_cell", wwl="wwl15", rwl="rwl15", wbl=wbl, rbl="rbl_held"))
    lines += [instance(f"xcw{row}", "edram_cell", wwl="0", rwl="0", wbl="wbl0", rbl="rbl_held")
              for row in range(ROWS - 1)]
    lines.append("vwbl_idle wbl_idle 0 0")

    lines += ["", "* data registers, write drivers, sense amplifiers and precharge of 16 columns"]
    for column in range(COLUMNS):
        wbl = "wbl0" if column == 0 else f"wbl{column}"
        lines += [f"rin_d{column} d_src d{column} 500",
                  f"xdr{column} clkr d{column} 0 dr{column} drb{column} vdd 0 dff",
                  instance(f"xwd{column}", "write_driver", d=f"dr{column}", dsa=f"dsa{column}", sel="sel", wen="wen",
                           wbl=wbl),
                  instance(f"xsa{column}", "sense_amp", sae="sae", qen="qen", inp="rbl_held", inn="vref",
                           dsa=f"dsa{column}", q=f"q{column}", wbl=wbl),
                  instance(f"xpre{column}", "rbl_precharge", pre_b="pre_b", rbl="rbl_held"),
                  f"xload{column} q{column} vdd 0 bench_load"]

    saved = "v(clk) v(rwl15) v(sae) v(qen) v(wen) v(wren) v(wwl15) v(wbl0) v(xc0.sn)"
    lines += ["", ".control", "set num_threads=1", f"save {saved}", f"tran 0.05n {EDGES_NS[-1] + 8:g}n 0 0.1n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {saved}", ".endc", ".end"]
    return "\n".join(lines)


def timing(corner):
    """Clock-to-signal delays and written levels, from the control and row path with their loads."""
    folder = spice(corner, "timing", timing_deck(), ["benches/bench_load.spice"])
    run = waves(folder)
    half = corner.vdd / 2

    def edge(at_ns, direction="rise"):
        return crossing_ns(run, "v(clk)", half, direction, at_ns - 1, at_ns + 1, 0.0)

    read = edge(READ_EDGE_NS)
    write_fall = edge(WRITE_EDGE_NS + 10, "fall")
    close = edge(WRITE_EDGE_NS + 20)
    zero_close = edge(READ_EDGE_NS)
    result = {
        "t_rwl_ns": crossing_ns(run, "v(rwl15)", half, "rise", read, read + 10, read),
        "t_sae_ns": crossing_ns(run, "v(sae)", half, "rise", read, read + 10, read),
        "t_qen_ns": crossing_ns(run, "v(qen)", half, "rise", read, read + 10, read),
        "t_wbl_ns": crossing_ns(run, "v(wbl0)", half, "rise", write_fall, write_fall + 10, write_fall),
        "t_wwl_close_ns": crossing_ns(run, "v(wwl15)", half, "fall", close, close + 5, close),
        "sae_rise_ns": (crossing_ns(run, "v(sae)", 0.9 * corner.vdd, "rise", read, read + 10, read)
                        - crossing_ns(run, "v(sae)", 0.1 * corner.vdd, "rise", read, read + 10, read)),
        "v_one": measure.value_at(run, "v(xc0.sn)", (close + WRITE_SAMPLE_NS) * NS),
        "v_zero": measure.value_at(run, "v(xc0.sn)", (zero_close + WRITE_SAMPLE_NS) * NS),
    }
    return result


def grid(stop, step):
    return [round(step * k, 6) for k in range(int(math.floor(stop / step + 1e-9)) + 1)]


def sweep_table(path, count):
    """Rows of a wrdata file of one dc sweep, checked for their count."""
    text = pathlib.Path(path).read_text().split("\n")
    if not text[0].strip() or text[0].split()[0][0] in "0123456789-+.":
        raise RuntimeError(f"{path}: no header of vector names")
    rows = [line.split() for line in text[1:] if line.strip()]
    if len(rows) != count:
        raise RuntimeError(f"{path}: {len(rows)} sweep points, {count} expected")
    try:
        return np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None


def cell_deck(sn_levels, rbl_levels):
    sn_step = sn_levels[1] - sn_levels[0]
    rbl_step = rbl_levels[1] - rbl_levels[0]
    lines = ["read current and storage node leakage of the extracted cell", "",
             "vsup vdd 0 {vdd}", "",
             "* read: rwl high, the node forced, rbl swept",
             instance("xread", "edram_cell", wwl="0", rwl="vdd", wbl="0", rbl="rbl"),
             "vrbl rbl 0 0", "vsnr xread.sn 0 0", "",
             "* hold: wordlines idle, rbl precharged, wbl low and high, the node forced",
             instance("xlow", "edram_cell", wwl="0", rwl="0", wbl="0", rbl="vdd"),
             instance("xhigh", "edram_cell", wwl="0", rwl="0", wbl="vdd", rbl="vdd"),
             "vsnl held 0 0", "vlow xlow.sn held 0", "vhigh xhigh.sn held 0", "",
             # the leakage is picoamperes, so the default gmin of 1 pA/V would swamp it
             ".option gmin=1e-15",
             ".control", "set num_threads=1", "set wr_vecnames",
             # stops a tenth of a step past the last level, which rounding would otherwise drop
             f"dc vrbl 0 {rbl_levels[-1] + rbl_step / 10:g} {rbl_step:g} vsnr 0 {sn_levels[-1] + sn_step / 10:g} {sn_step:g}",
             "wrdata read.txt i(vrbl)",
             f"dc vsnl 0 {sn_levels[-1] + sn_step / 10:g} {sn_step:g}",
             "wrdata leak.txt i(vlow) i(vhigh)",
             ".endc", ".end"]
    return "\n".join(lines)


def cell_tables(corner):
    """The cell's read current against node and bitline level, and its node's leakage against level."""
    sn_levels = grid(corner.vdd, SN_STEP_V)
    rbl_levels = grid(corner.vdd, RBL_STEP_V)
    folder = spice(corner, "cell", cell_deck(sn_levels, rbl_levels))

    # wrdata writes the inner sweep (rbl) fastest, each vector with its own scale column
    read = sweep_table(folder / "read.txt", len(sn_levels) * len(rbl_levels))
    rbl_swept = read[:, 0].reshape(len(sn_levels), len(rbl_levels))
    if not np.allclose(rbl_swept, np.array(rbl_levels)[None, :], atol=1e-6):
        raise RuntimeError(f"{folder / 'read.txt'}: rbl sweep is not the one asked for")
    ua = np.clip(-read[:, 1].reshape(len(sn_levels), len(rbl_levels)) * 1e6, 0.0, None)

    leak = sweep_table(folder / "leak.txt", len(sn_levels))
    if not np.allclose(leak[:, 0], sn_levels, atol=1e-6):
        raise RuntimeError(f"{folder / 'leak.txt'}: node sweep is not the one asked for")
    return {
        "read": {"sn_v": sn_levels, "rbl_v": rbl_levels, "ua": ua.round(6).tolist()},
        "leak": {"sn_v": sn_levels, "wbl0_pa": (leak[:, 1] * 1e12).round(6).tolist(),
                 "wbl1_pa": (leak[:, 3] * 1e12).round(6).tolist()},
    }


def column_nets(name, sae="0", qen="0", pre_b="vdd"):
    nets = {f"wwl{r}": "0" for r in range(ROWS)}
    nets.update({f"rwl{r}": "0" for r in range(ROWS)})
    nets.update(pre_b=pre_b, sae=sae, qen=qen, wen="0", sel="0", d="0", vref="vref", q=f"q_{name}")
    return nets


def fit_decision(points, vdd, where):
    """t0 and tau of t = t0 + tau ln(vdd / dv), by least squares over (dv, t) points."""
    if len(points) < 3:
        raise RuntimeError(f"{where}: only {len(points)} right decisions to fit")
    if any(dv <= 0 for dv, _ in points):
        raise RuntimeError(f"{where}: a difference that is not positive")
    slope, intercept = np.polyfit([math.log(vdd / dv) for dv, _ in points], [t for _, t in points], 1)
    if slope <= 0 or intercept <= 0:
        raise RuntimeError(f"{where}: the fit gives t0 {intercept:.3f} ns and tau {slope:.3f} ns")
    return [round(float(intercept), 6), round(float(slope), 6)]


def charge_ff(current_ua, start_ns, stop_ns, start_v, stop_v):
    """Capacitance that a constant current moves from one level to another in the time given."""
    if stop_ns <= start_ns or start_v == stop_v:
        raise RuntimeError(f"no swing to measure: {start_v:.3f} V at {start_ns:.3f} ns, {stop_v:.3f} V at {stop_ns:.3f} ns")
    return current_ua * (stop_ns - start_ns) / abs(stop_v - start_v)


def sense_deck(corner, cases, sae_rise_ns):
    """Idle columns, each with its rbl set to one input difference, fired by one sae edge."""
    fire = SAE_AT_NS
    lines = ["latch decision and output delays on idle columns", "",
             "vsup vdd 0 {vdd}", "vref_src vref_in 0 {vref}", "rvref vref_in vref 1k",
             "xcref 0 vref sky130_fd_pr__cap_mim_m3_1 w=17 l=17",
             f"vsae sae 0 pwl(0 0 {fire - sae_rise_ns / 2:g}n 0 {fire + sae_rise_ns / 2:g}n {{vdd}})",
             "vqen_early qen_early 0 {vdd}",
             # high at first so that q takes the old answer through its own latch, then closed until late
             f"vqen_late qen_late 0 pwl(0 {{vdd}} 0.9n {{vdd}} 1.1n 0 {fire + QEN_LATE_NS - 0.1:g}n 0"
             f" {fire + QEN_LATE_NS + 0.1:g}n {{vdd}})",
             ""]
    ics = []
    for name, dv, qen in cases:
        lines.append(instance(f"x{name}", "edram_column", **column_nets(name, sae="sae", qen=qen)))
        lines.append(f"xload_{name} q_{name} vdd 0 bench_load")
        ics.append(f"v(x{name}.rbl)={corner.vref + dv:.6f}")

        # dsa and q start at the other answer, so that every decision and output moves
        start = "0" if dv < 0 else "{vdd}"
        ics.append(f"v(x{name}.dsa)={start}")

    # a column whose rbl is pulled down by a known current gives the bitline capacitance
    lines.append(instance("xcap", "edram_column", **column_nets("cap")))
    lines.append("xload_cap q_cap vdd 0 bench_load")
    lines.append(f"idrain xcap.rbl 0 pwl(0 0 {CAP_START_NS:g}n 0 {CAP_START_NS + 0.01:g}n {CAP_DRAIN_UA:g}u)")
    ics.append("v(xcap.rbl)={vdd}")

    lines.append(".ic " + " ".join(ics))
    saved = ["v(sae)", "v(qen_late)", "v(xcap.rbl)"]
    for name, _, _ in cases:
        saved += [f"v(x{name}.dsa)", f"v(q_{name})"]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saved),
              f"tran 0.01n {fire + QEN_LATE_NS + 3:g}n 0 0.02n",
              "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines)


def sensing(corner, sae_rise_ns):
    """Decision time against input difference, dsa to q, qen to q, and the read bitline's capacitance."""
    cases = []
    for dv in DECISION_DV:
        cases.append((f"one{int(dv * 1000)}", -dv, "qen_early"))
        cases.append((f"zero{int(dv * 1000)}", dv, "qen_early"))
    late = DECISION_DV[-1]
    cases.append(("one_late", -late, "qen_late"))
    cases.append(("zero_late", late, "qen_late"))
    folder = spice(corner, "sense", sense_deck(corner, cases, sae_rise_ns), ["netlist/edram_column.spice",
                                                                              "benches/bench_load.spice"])
    run = waves(folder)
    half = corner.vdd / 2
    fire = crossing_ns(run, "v(sae)", half, "rise", 0, SAE_AT_NS + 1, 0.0)
    end = SAE_AT_NS + QEN_LATE_NS + 2.9

    def settled(name):
        return measure.value_at(run, name, end * NS - 0.05 * NS) > half

    # a one (rbl under vref) must end with q high, a zero with q low
    fits = {"one": [], "zero": []}
    dsa_q = []
    for name, dv, qen in cases:
        polarity = "one" if dv < 0 else "zero"
        # a difference inside the latch's offset may go either way, and only right decisions are fitted
        if settled(f"v(q_{name})") != (polarity == "one"):
            if abs(dv) >= OFFSET_BOUND_V:
                raise RuntimeError(f"{folder}: column {name} decided wrongly at {dv * 1000:+.0f} mV")
            continue
        if qen == "qen_early":
            dsa_high = settled(f"v(x{name}.dsa)")
            dsa = crossing_ns(run, f"v(x{name}.dsa)", half, "rise" if dsa_high else "fall", fire, end, fire)
            fits[polarity].append((abs(dv), dsa))
            q = crossing_ns(run, f"v(q_{name})", half, "rise" if polarity == "one" else "fall", fire, end, fire)
            dsa_q.append(q - dsa)
    late_at = crossing_ns(run, "v(qen_late)", half, "rise", fire, end, 0.0)
    qen_q = [crossing_ns(run, f"v(q_{name})", half, "rise" if dv < 0 else "fall", late_at, end, late_at)
             for name, dv, qen in cases if qen == "qen_late"]

    decision = {polarity: fit_decision(points, corner.vdd, f"{folder}: a {polarity}") for polarity, points in fits.items()}

    # charge over the read swing, from vdd down to 0.3 V under vref
    start = crossing_ns(run, "v(xcap.rbl)", corner.vdd - 0.02, "fall", CAP_START_NS, end, 0.0)
    stop = crossing_ns(run, "v(xcap.rbl)", corner.vref - 0.3, "fall", CAP_START_NS, end, 0.0)
    c_rbl = charge_ff(CAP_DRAIN_UA, start, stop, corner.vdd - 0.02, corner.vref - 0.3)
    return {"decision": decision, "t_dsa_q_ns": max(dsa_q), "t_qen_q_ns": max(qen_q), "c_rbl_ff": c_rbl}


def storage_deck():
    lines = ["storage node capacitance of the extracted cell", "",
             "vsup vdd 0 {vdd}",
             instance("xdut", "edram_cell", wwl="0", rwl="0", wbl="0", rbl="vdd"),
             f"icharge 0 xdut.sn pwl(0 0 0.1n 0 0.11n {SN_CHARGE_UA:g}u)",
             ".ic v(xdut.sn)=0",
             ".control", "set num_threads=1", "save v(xdut.sn)", "tran 0.02n 30n 0 0.05n",
             "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(xdut.sn)", ".endc", ".end"]
    return "\n".join(lines)


def storage(corner, v_zero, v_one):
    """Storage node capacitance, charge over the swing from a written 0 to a written 1."""
    run = waves(spice(corner, "storage", storage_deck()))
    start = crossing_ns(run, "v(xdut.sn)", max(v_zero, 0.01), "rise", 0.1, 29.9, 0.0)
    stop = crossing_ns(run, "v(xdut.sn)", v_one, "rise", 0.1, 29.9, 0.0)
    return {"c_sn_ff": charge_ff(SN_CHARGE_UA, start, stop, max(v_zero, 0.01), v_one)}


def characterise(corner):
    """The model's parameters at one corner, each from a block simulation with its load."""
    timed = timing(corner)
    sensed = sensing(corner, timed["sae_rise_ns"])
    params = {"corner": corner.name, "vdd": corner.vdd, "vref": corner.vref}
    for key in ("t_rwl_ns", "t_sae_ns", "t_qen_ns", "t_wbl_ns", "t_wwl_close_ns", "v_one", "v_zero"):
        params[key] = timed[key]
    for key in ("decision", "t_dsa_q_ns", "t_qen_q_ns", "c_rbl_ff"):
        params[key] = sensed[key]
    params.update(storage(corner, timed["v_zero"], timed["v_one"]))
    params.update(cell_tables(corner))
    return params

