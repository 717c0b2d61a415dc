#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

MODULE = "refresh_sequencer"
SIGNALS = (["clk", "por_n", "rst_n", "req", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]
           + ["ready", "ce", "we_core", "ref_core"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)])
PORTS = SIGNALS + ["vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
# cells with no signal pins; the decaps' capacitance between the rails is left out with them
LEFT_OUT = re.compile(r"sky130_fd_sc_hd__(tap\w*|fill|decap|lpflow_decapkapwr)_\d+")
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.={}#]")


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()[:30]!r} in the Verilog netlist")
        found.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:30]!r} in the Verilog netlist")
    return found


def plain(name):
    return name[1:] if name.startswith("\\") else name


def statements(words):
    current = []
    for word in words:
        if word == ";":
            yield current
            current = []
        elif word in ("endmodule", "end"):
            if current:
                raise NetlistError(f"statement ends at {word}: {' '.join(current)}")
            yield [word]
        else:
            current.append(word)
    if current:
        raise NetlistError(f"statement without a semicolon: {' '.join(current[:8])}")


def net_reference(words, where):
    """A net key (name or name[bit]) or a constant, from the words of one connection."""
    if not words:
        return None
    if len(words) == 1:
        return words[0] if words[0] in CONSTANTS else plain(words[0])
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{plain(words[0])}[{words[2]}]"
    raise NetlistError(f"{where}: can't map the connection {' '.join(words)}")


def read_verilog(text):
    """The module's port bits, its wire bits, assign pairs and instances (master, name, {pin: net})."""
    body = None
    for statement in statements(tokens(text)):
        if statement[0] == "module":
            if statement[1] != MODULE:
                raise NetlistError(f"module {statement[1]}, not {MODULE}")
            body = {"ports": {}, "wires": set(), "assigns": [], "instances": []}
            continue
        if body is None or statement == ["end"]:
            continue
        if statement == ["endmodule"]:
            return body
        kind = statement[0]
        if kind in ("input", "output", "inout", "wire"):
            rest = statement[1:]
            bits = [None]
            if rest[:1] == ["["]:
                if len(rest) < 5 or rest[4] != "]" or not rest[1].isdigit() or not rest[3].isdigit():
                    raise NetlistError(f"can't read the range of {' '.join(statement)}")
                high, low = int(rest[1]), int(rest[3])
                bits = list(range(min(high, low), max(high, low) + 1))
                rest = rest[5:]
            for name in [plain(word) for word in rest if word != ","]:
                keys = [name] if bits == [None] else [f"{name}[{bit}]" for bit in bits]
                if kind == "wire":
                    body["wires"].update(keys)
                else:
                    for key in keys:
                        body["ports"][key] = kind
            continue
        if kind == "assign":
            if "=" not in statement:
                raise NetlistError(f"can't read {' '.join(statement)}")
            split = statement.index("=")
            where = " ".join(statement)
            body["assigns"].append((net_reference(statement[1:split], where), net_reference(statement[split + 1:], where)))
            continue
        body["instances"].append(read_instance(statement))
    raise NetlistError(f"no endmodule of {MODULE}" if body is not None else f"no module {MODULE}")


def read_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"can't read the instance {' '.join(statement[:6])}")
    master, name = statement[0], plain(statement[1])
    inside = statement[3:-1]
    pins = {}
    position = 0
    while position < len(inside):
        if inside[position] == ",":
            position += 1
            continue
        if inside[position] != "." or position + 2 >= len(inside) or inside[position + 2] != "(":
            raise NetlistError(f"instance {name}: connections must be named (.PIN(net))")
        pin = inside[position + 1]
        depth, end = 0, position + 2
        while True:
            if end >= len(inside):
                raise NetlistError(f"instance {name}: unclosed connection of {pin}")
            depth += {"(": 1, ")": -1}.get(inside[end], 0)
            if depth == 0:
                break
            end += 1
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        pins[pin] = net_reference(inside[position + 3:end], f"instance {name} pin {pin}")
        position = end + 1
    return master, name, pins


def read_masters(text, wanted):
    """Port order of each wanted master, from the kit's .subckt lines."""
    text = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    missing = sorted(set(wanted) - set(orders))
    if missing:
        raise NetlistError(f"no .subckt in the kit's SPICE for {', '.join(missing)}")
    return orders


def read_directions(text, wanted):
    """Direction of each signal pin of each wanted master, from the kit's blackbox Verilog."""
    text = re.sub(r"//[^\n]*", " ", text)
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S):
        if match.group(1) not in wanted:
            continue
        pins = {}
        for kind, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", match.group(3)):
            for name in names.split(","):
                pins[name.strip()] = kind
        directions[match.group(1)] = pins
    missing = sorted(set(wanted) - set(directions))
    if missing:
        raise NetlistError(f"no module in the kit's Verilog for {', '.join(missing)}")
    return directions


def read_spef(text):
    """Design name and total capacitance in farads of each net."""
    lines = [line.split("//")[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError("the SPEF does not start with *SPEF")
    names, totals, design, unit = {}, {}, None, None
    section = None
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        head = words[0]
        if head == "*DESIGN":
            design = line.split(None, 1)[1].strip().strip('"') if len(words) > 1 else None
        elif head == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise NetlistError(f"SPEF line {number}: can't read {line!r}")
            unit = float(words[1]) * UNITS[words[2].upper()]
        elif head == "*NAME_MAP":
            section = "names"
        elif head in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = head
        elif head == "*D_NET":
            if current is not None:
                raise NetlistError(f"SPEF line {number}: *D_NET inside the net {current}")
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: can't read {line!r}")
            current = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if current.startswith("*"):
                raise NetlistError(f"SPEF line {number}: {words[1]} is not in the name map")
            current = re.sub(r"\\(.)", r"\1", current)
            try:
                farads = float(words[2])
            except ValueError:
                raise NetlistError(f"SPEF line {number}: capacitance {words[2]!r} is not a number") from None
            if farads < 0:
                raise NetlistError(f"SPEF line {number}: negative capacitance")
            if current in totals:
                raise NetlistError(f"SPEF line {number}: net {current} twice")
            totals[current] = farads
            section = "net"
        elif head == "*END":
            if current is None:
                raise NetlistError(f"SPEF line {number}: *END outside a net")
            current = None
            section = None
        elif section == "names" and head.startswith("*") and head[1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: can't read {line!r}")
            names[head] = words[1]
    if current is not None:
        raise NetlistError(f"the net {current} in the SPEF has no *END")
    if unit is None:
        raise NetlistError("the SPEF has no *C_UNIT")
    if not totals:
        raise NetlistError("the SPEF has no *D_NET")
    return design, {name: farads * unit for name, farads in totals.items()}


def port_node(key):
    match = re.fullmatch(r"(addr|din|a|d)\[(\d+)\]", key)
    return f"{match.group(1)}{match.group(2)}" if match else key


def node_name(key):
    return "n_" + re.sub(r"\W", "_", key)


def convert(verilog_text, spef_text, kit_text, kit_verilog_text, sources=""):
    module = read_verilog(verilog_text)
    ports = {port_node(key): key for key in module["ports"]}
    if sorted(ports) != sorted(SIGNALS):
        extra = sorted(set(ports) - set(SIGNALS))
        missing = sorted(set(SIGNALS) - set(ports))
        raise NetlistError(f"module ports differ: {len(missing)} missing ({' '.join(missing[:6])}), "
                           f"{len(extra)} unknown ({' '.join(extra[:6])})")
    design, totals = read_spef(spef_text)
    if design != MODULE:
        raise NetlistError(f"the SPEF is of {design!r}, not {MODULE}")

    # nets joined by assign statements share one node
    parent = {}

    def root(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    for left, right in module["assigns"]:
        parent[root(left)] = root(right)
    groups = {}
    known = set(module["ports"]) | module["wires"]
    for key in known | set(parent):
        groups.setdefault(root(key), set()).add(key)
    nodes = {}
    for members in groups.values():
        constants = {CONSTANTS[key] for key in members if key in CONSTANTS}
        names = sorted(port_node(key) for key in members if key in module["ports"])
        if len(constants) + len(names) > 1:
            raise NetlistError(f"nets {' '.join(sorted(members))} join {' and '.join(sorted(constants) + names)}")
        node = (list(constants) + names + [node_name(min(members))])[0]
        for key in members:
            nodes[key] = node

    kept = [instance for instance in module["instances"] if not LEFT_OUT.fullmatch(instance[0])]
    left_out = len(module["instances"]) - len(kept)
    masters = read_masters(kit_text, {master for master, _, _ in kept})
    directions = read_directions(kit_verilog_text, set(masters))

    # a cell input must be driven by a cell output, an input port or a constant, or it floats in ngspice
    driven = {nodes[key] for key, kind in module["ports"].items() if kind == "input"}
    driven |= set(CONSTANTS.values())
    for master, name, pins in kept:
        for pin, key in pins.items():
            if key in nodes and directions[master].get(pin) == "output":
                driven.add(nodes[key])

    lines = [f"* generated by benches/gate_netlist.py{sources}, do not edit",
             f".subckt {MODULE} {' '.join(PORTS)}",
             f"* {left_out} tap, fill and decap cells are left out"]
    used = {}
    names = set()
    for master, name, pins in kept:
        order = masters[master]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"instance {name}: {master} has no pin {' '.join(unknown)}")
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
                continue
            if pin not in directions[master]:
                raise NetlistError(f"pin {pin} of {master} has no direction in the kit's Verilog")
            key = pins.get(pin)
            if key is None and directions[master][pin] == "input":
                raise NetlistError(f"instance {name}: input {pin} of {master} is not connected")
            if key is None:
                connected.append(f"nc_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{pin}")
                continue
            if key not in nodes:
                raise NetlistError(f"instance {name} pin {pin}: net {key} is not declared")
            if directions[master][pin] == "input" and nodes[key] not in driven:
                raise NetlistError(f"instance {name}: input {pin} is on the net {key}, "
                                   "which no cell output, input port or constant drives")
            connected.append(nodes[key])
            if key not in CONSTANTS:
                used[nodes[key]] = used.get(nodes[key], 0) + 1
        label = "x" + re.sub(r"\W", "_", name)
        if label in names:
            raise NetlistError(f"two instances map to {label}")
        names.add(label)
        lines.append(f"{label} {' '.join(connected)} {master}")

    # wiring capacitance, one capacitor to ground per net
    by_node = {}
    for key, farads in totals.items():
        if key not in nodes or key in CONSTANTS:
            raise NetlistError(f"the SPEF's net {key} is not in the Verilog netlist")
        by_node[nodes[key]] = by_node.get(nodes[key], 0.0) + farads
    # a net on one pin alone (an unused output) has no wire to extract
    for key in module["ports"]:
        used[nodes[key]] = used.get(nodes[key], 0) + 1
    missing = sorted(node for node, pins in used.items() if pins > 1 and node not in by_node)
    if missing:
        raise NetlistError(f"{len(missing)} nets have no parasitics in the SPEF: {' '.join(missing[:6])}")
    lines += [f"cw{number} {node} vss {farads:.6g}" for number, (node, farads) in enumerate(sorted(by_node.items()))]
    lines.append(f".ends {MODULE}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the routed sequencer as a SPICE subcircuit of kit cells")
    parser.add_argument("verilog")
    parser.add_argument("spef")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit-spice", help="default: the kit's sky130_fd_sc_hd SPICE under $PDK_ROOT")
    parser.add_argument("--kit-verilog", help="default: the kit's sky130_fd_sc_hd blackbox Verilog under $PDK_ROOT")
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    kit = args.kit_spice or (os.path.join(root, KIT_SPICE) if root else None)
    kit_verilog = args.kit_verilog or (os.path.join(root, KIT_VERILOG) if root else None)
    if kit is None or kit_verilog is None:
        print("gate_netlist: no --kit-spice or --kit-verilog, and no PDK_ROOT", file=sys.stderr)
        return 1
    try:
        texts = [Path(path).read_text() for path in (args.verilog, args.spef, kit, kit_verilog)]
        text = convert(*texts, sources=f" from {Path(args.verilog).name} and {Path(args.spef).name}")
    except (OSError, NetlistError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
