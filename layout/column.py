#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABEL_DATATYPE = 5

# column pitch and the vertical met2 tracks that run through every block by abutment
COLUMN_WIDTH = 4.6
TRACKS = {
    "vss": (0.20, 0.60),
    "wbl": (1.40, 1.60),
    "rbl": (2.60, 2.80),
    "dsa": (3.30, 3.50),
    "vdd": (4.00, 4.40),
}

# cuts and the square landing pad each metal gets around them
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
PAD = {"li": (0.17, 0.33), "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
STACK = ["li", "met1", "met2", "met3", "met4"]

# source and drain length that holds one contact with its spacing to the gate
SD = 0.29
ENDCAP = 0.13
GATE_PAD_GAP = 0.35


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def square(cell, layer, x, y, size):
    width, height = size if isinstance(size, tuple) else (size, size)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_DATATYPE))


def cut(cell, layer, x, y, **pads):
    """One cut of the kit's size at (x, y), with a pad of the given size on each named layer."""
    square(cell, layer, x, y, CUT[layer])
    for pad, size in pads.items():
        square(cell, pad, x, y, size)


def track(cell, name, y0, y1):
    x0, x1 = TRACKS[name]
    box(cell, "met2", x0, y0, x1, y1)


def stack(cell, x, y, bottom, top, landing=True):
    """Cuts and pads from li (or from licon on diff or poly) up to a metal.

    Without landing, the shape already drawn on the bottom layer is the pad.
    """
    if bottom in ("diff", "tap", "poly"):
        cut(cell, "licon", x, y)
        bottom = "li"
    first, last = STACK.index(bottom), STACK.index(top)
    for layer in STACK[first + (0 if landing else 1):last + 1]:
        square(cell, layer, x, y, PAD[layer])
    for layer in STACK[first:last]:
        cut(cell, CUT_ABOVE[layer], x, y)


def contacts(extent):
    """Centres of licons along a source or drain of the given width."""
    count = max(1, int((extent - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = count * 0.17 + (count - 1) * 0.17
    start = (extent - span) / 2 + 0.085
    return [start + 0.34 * k for k in range(count)]


def mos(cell, x, y, w, l, fingers=1, tap="diff"):
    """Diffusion with vertical gates, contacted source and drain strips in li.

    Returns the x centre of every source/drain strip and the x span of every gate.
    """
    length = SD * (fingers + 1) + l * fingers
    box(cell, tap, x, y, x + length, y + w)
    strips, gates = [], []
    for k in range(fingers + 1):
        centre = x + k * (SD + l) + SD / 2
        strips.append(centre)
        for offset in contacts(w):
            cut(cell, "licon", centre, y + offset)
        ys = [y + offset for offset in contacts(w)]
        box(cell, "li", centre - 0.085, min(ys) - 0.165, centre + 0.085, max(ys) + 0.165)
    for k in range(fingers):
        left = x + SD + k * (SD + l)
        gates.append((left, left + l))
        box(cell, "poly", left, y - ENDCAP, left + l, y + w + ENDCAP)
    return strips, gates


def gate_contact(cell, x, y, top="li"):
    """A poly pad with its licon, npc and li landing, centred at (x, y)."""
    box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    cut(cell, "licon", x, y)
    square(cell, "npc", x, y, 0.37)
    box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    if top != "li":
        stack(cell, x, y, "li", top, landing=False)


def gate_line(cell, gate, start, y):
    """A gate's poly run from start to a pad at height y, and the full-width met1 line it drives."""
    box(cell, "poly", gate[0], start, gate[1], y)
    gate_contact(cell, sum(gate) / 2, y, top="met1")
    box(cell, "met1", 0.0, y - 0.16, COLUMN_WIDTH, y + 0.16)


def strip_to_track(cell, strip_x, y, track_x):
    """A source or drain strip brought across in met1 at height y and down onto a met2 track."""
    stack(cell, strip_x, y, "li", "met1")
    box(cell, "met1", min(strip_x, track_x) - 0.16, y - 0.16, max(strip_x, track_x) + 0.16, y + 0.16)
    stack(cell, track_x, y, "met1", "met2", landing=False)


# gain cell

# Magic keeps met3 1.34 from the capm of the next cell, and the sn via2 lands 0.405 past our own
# capm, so the pitch is 4.75 rather than 4.6.
CELL_HEIGHT = 4.75
CAPM_SIZE = 3.0


def draw_edram_cell(lib):
    cell = lib.new_cell("edram_cell")
    vss_x = sum(TRACKS["vss"]) / 2
    wbl_x = sum(TRACKS["wbl"]) / 2
    rbl_x = sum(TRACKS["rbl"]) / 2

    # read select, rwl row along the bottom
    ms_x, ms_y = 1.11, 0.75
    ms_strips, ms_gates = mos(cell, ms_x, ms_y, 1.0, 0.15)
    rwl_y = ms_y - GATE_PAD_GAP
    gate_line(cell, ms_gates[0], ms_y, rwl_y)
    strip_to_track(cell, ms_strips[1], ms_y + 0.5, rbl_x)

    # read transistor in two fingers, vss on the outer strips and x shared with the select
    mr_x, mr_y = 0.32, 2.22
    mr_strips, mr_gates = mos(cell, mr_x, mr_y, 1.5, 0.5, fingers=2)
    box(cell, "li", ms_strips[0] - 0.085, ms_y + 0.85, mr_strips[1] + 0.085, mr_y + 0.15)
    strap_y = mr_y + 1.18
    stack(cell, mr_strips[0], strap_y, "li", "met1")
    strip_to_track(cell, mr_strips[2], strap_y, vss_x)

    # both gates joined by a poly bar that carries the sn contact
    sn_y = mr_y + 1.5 + GATE_PAD_GAP
    box(cell, "poly", mr_gates[0][0], mr_y + 1.63, mr_gates[1][1], sn_y + 0.135)
    gate_contact(cell, sum(mr_gates[1]) / 2, sn_y)
    box(cell, "lvtn", mr_x - 0.125, mr_y - 0.18, mr_x + 1.87 + 0.125, mr_y + 1.68)

    # write transistor, wwl row below it
    mw_x, mw_y = 2.6, 2.3
    mw_strips, mw_gates = mos(cell, mw_x, mw_y, 0.42, 0.5)
    wwl_y = mw_y - GATE_PAD_GAP
    gate_line(cell, mw_gates[0], mw_y, wwl_y)
    strip_to_track(cell, mw_strips[0], mw_y + 0.21, wbl_x)

    # sn in li from the write source to the read gate, then up to the plate
    left, bottom = (COLUMN_WIDTH - CAPM_SIZE) / 2, (CELL_HEIGHT - CAPM_SIZE) / 2
    right, top = left + CAPM_SIZE, bottom + CAPM_SIZE
    sn_x = mw_strips[1]
    via_y = top + 0.24
    box(cell, "li", sn_x - 0.085, mw_y + 0.045, sn_x + 0.085, sn_y + 0.085)
    box(cell, "li", sum(mr_gates[1]) / 2, sn_y - 0.085, sn_x, sn_y + 0.085)
    stack(cell, sn_x, via_y, "li", "met2")
    cut(cell, "via2", sn_x, via_y)

    # plate extension kept to the via2 enclosure, to hold the 1.34 to the next capm
    box(cell, "met3", sn_x - 0.165, top, sn_x + 0.165, via_y + 0.165)

    # p tap under the vss track
    tap_x, tap_y = 0.525, 1.21
    box(cell, "tap", tap_x - 0.21, tap_y - 0.21, tap_x + 0.21, tap_y + 0.21)
    stack(cell, tap_x, tap_y, "tap", "met2")
    box(cell, "psdm", tap_x - 0.335, tap_y - 0.335, tap_x + 0.335, tap_y + 0.335)

    # nsdm stops short of the tap implant
    box(cell, "nsdm", ms_x - 0.125, ms_y - 0.125, mw_x + 1.08 + 0.125, mr_y + 1.625)
    box(cell, "nsdm", mr_x - 0.125, mr_y - 0.125, ms_x - 0.125, mr_y + 1.625)

    # storage capacitor over the devices, top plate to the met4 sheet
    box(cell, "capm", left, bottom, right, top)
    box(cell, "met3", left - 0.14, bottom - 0.14, right + 0.14, top + 0.14)
    for x in (-1.0, 0.0, 1.0):
        for y in (-1.0, 0.0, 1.0):
            cut(cell, "via3", COLUMN_WIDTH / 2 + x, CELL_HEIGHT / 2 + y)
    box(cell, "met4", 0.0, 0.0, COLUMN_WIDTH, CELL_HEIGHT)

    for name in ("vss", "wbl", "rbl", "vdd"):
        track(cell, name, 0.0, CELL_HEIGHT)
        label(cell, "met2", name, sum(TRACKS[name]) / 2, 0.2)

    label(cell, "met1", "rwl", 0.3, rwl_y)
    label(cell, "met1", "wwl", 0.3, wwl_y)
    label(cell, "met4", "vss", 2.3, 0.4)
    label(cell, "met3", "sn", sn_x, via_y)
    return cell


# precharge

def draw_rbl_precharge(lib):
    cell = lib.new_cell("rbl_precharge")
    width = 1.5

    # pmos l=0.15, vdd on the left strip and rbl on the right
    x0, y0 = 2.25, 0.9
    strips, gates = mos(cell, x0, y0, width, 0.15)
    pad_y = y0 + width + GATE_PAD_GAP
    gate_line(cell, gates[0], y0 + width, pad_y)
    label(cell, "met1", "pre_b", 0.3, pad_y)

    # source to vdd in met1, drain up to the rbl track in met2, staggered so the pads clear
    vdd_x = sum(TRACKS["vdd"]) / 2
    strip_to_track(cell, strips[0], y0 + 0.2, vdd_x)
    stack(cell, strips[1], y0 + width - 0.2, "li", "met2")
    track(cell, "rbl", 0.0, y0 + width)
    track(cell, "vdd", 0.0, y0 + 0.4)

    # n tap under the vdd track
    box(cell, "tap", vdd_x - 0.21, y0, vdd_x + 0.21, y0 + 0.42)
    stack(cell, vdd_x, y0 + 0.21, "tap", "met1")

    # The block has no nmos, but a p tap under the vss track keeps its substrate from
    # extracting as a net of its own.
    vss_x = sum(TRACKS["vss"]) / 2
    box(cell, "tap", vss_x - 0.21, y0, vss_x + 0.21, y0 + 0.42)
    stack(cell, vss_x, y0 + 0.21, "tap", "met2")
    track(cell, "vss", 0.0, y0 + 0.4)

    # implants and well
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x0 + 0.855, y0 + width + 0.125)
    box(cell, "nsdm", vdd_x - 0.335, y0 - 0.125, vdd_x + 0.335, y0 + 0.545)
    box(cell, "psdm", vss_x - 0.335, y0 - 0.125, vss_x + 0.335, y0 + 0.545)
    box(cell, "nwell", x0 - 0.18, y0 - 0.26, COLUMN_WIDTH, pad_y)

    label(cell, "met2", "rbl", sum(TRACKS["rbl"]) / 2, 0.2)
    label(cell, "met2", "vdd", vdd_x, 0.2)
    label(cell, "met2", "vss", vss_x, 0.2)
    return cell


# sense amplifier

MID = COLUMN_WIDTH / 2


def clusters(shapes, gap):
    """Bounding boxes of groups of rectangles that come closer than gap."""
    boxes = [tuple(map(tuple, shape.bounding_box())) for shape in shapes]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                (a0, b0), (a1, b1) = boxes[i]
                (c0, d0), (c1, d1) = boxes[j]
                dx, dy = max(0, c0 - a1, a0 - c1), max(0, d0 - b1, b0 - d1)
                if dx * dx + dy * dy < gap * gap - 1e-9:
                    boxes[i] = ((min(a0, c0), min(b0, d0)), (max(a1, c1), max(b1, d1)))
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return boxes


class Block:
    """Shapes drawn top down from y = 0, with implants and wells merged at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.merged = {"nsdm": [], "psdm": [], "nwell": [], "lvtn": [], "npc": []}

    def box(self, layer, x0, y0, x1, y1):
        if layer in self.merged:
            self.merged[layer].append(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                                      (snap(max(x0, x1)), snap(max(y0, y1)))))
        else:
            box(self.cell, layer, x0, y0, x1, y1)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def row(self, x, y, gates, top=False, kind="n", widths=None, bare=()):
        """Diffusion with vertical gates [(w, l), ...] and strips between them.

        The diffusion hangs below y when top is set, otherwise it stands on y.
        widths sets each strip's width, and strips listed in bare get no contacts.
        Returns strip centres and gate spans as (x0, x1, far edge of the diffusion).
        """
        strips, spans = [], []
        sign = -1 if top else 1
        left = x
        for k in range(len(gates) + 1):
            sides = [w for w, _ in gates[max(0, k - 1):k + 1]]
            height = max(sides)
            step = len(set(sides)) > 1
            width = widths[k] if widths else SD + (0.08 if step else 0)
            centre = left + width / 2
            if step:
                # the taller part steps back from the narrower gate's endcap
                tall = (left + width - SD, left + width) if sides[0] < sides[1] else (left, left + SD)
                centre = (tall[0] + tall[1]) / 2
                self.box("diff", left, y, left + width, y + sign * min(sides))
                self.box("diff", tall[0], y, tall[1], y + sign * height)
            else:
                self.box("diff", left, y, left + width, y + sign * height)
            if k not in bare:
                ys = [y + sign * offset for offset in contacts(height)]
                for cy in ys:
                    cut(self.cell, "licon", centre, cy)
                self.box("li", centre - 0.085, min(ys) - 0.165, centre + 0.085, max(ys) + 0.165)
            strips.append(centre)
            left += width
            if k < len(gates):
                w, l = gates[k]
                self.box("diff", left, y, left + l, y + sign * w)
                self.box("poly", left, y - sign * ENDCAP, left + l, y + sign * (w + ENDCAP))
                spans.append((left, left + l, y + sign * w))
                left += l
        implant = "nsdm" if kind == "n" else "psdm"
        far = y + sign * max(w for w, _ in gates)
        self.box(implant, x - 0.125, y - sign * 0.125, left + 0.125, far + sign * 0.125)
        return strips, spans

    def bar(self, gates, edge, y, reach=(), height=0.33):
        """Join gates with a poly bar at y, each gate drawn on from the diffusion edge."""
        xs = [x for g in gates for x in g[:2]] + [x + d for x in reach for d in (-0.135, 0.135)]
        for g in gates:
            self.box("poly", g[0], edge, g[1], y)
        self.box("poly", min(xs), y - height / 2, max(xs), y + height / 2)

    def pad(self, x, y, metal=False, flat=False):
        self.rect("poly", x, y, 0.27, 0.33)
        cut(self.cell, "licon", x, y)
        self.rect("npc", x, y, 0.37, 0.37)
        self.rect("li", x, y, *((0.33, 0.17) if flat else (0.17, 0.33)))
        if metal:
            self.mcon(x, y)

    def mcon(self, x, y, upright=False):
        cut(self.cell, "mcon", x, y, met1=(0.23, 0.29) if upright else (0.29, 0.23))

    def via(self, x, y, upright=False):
        size = (0.26, 0.32) if upright else (0.32, 0.26)
        cut(self.cell, "via", x, y, met1=size, met2=size)

    def via2(self, x, y):
        cut(self.cell, "via2", x, y, met2=(0.28, 0.37), met3=0.33)

    def tap(self, x, y, kind):
        """A tap with one licon, its li and a met1 landing."""
        cut(self.cell, "licon", x, y, tap=0.41, li=(0.17, 0.33))
        self.mcon(x, y)
        self.rect("nsdm" if kind == "n" else "psdm", x, y, 0.66, 0.66)

    def hline(self, layer, x0, x1, y, width=0.23):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.23):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def finish(self, height):
        """Close small gaps in implants, wells and npc, then move the block up by its height."""
        closing = {"nsdm": 0.19, "psdm": 0.19, "nwell": 0.64, "lvtn": 0.19}
        self.merged["npc"] = clusters(self.merged["npc"], 0.27)
        for layer, shapes in self.merged.items():
            if layer not in closing:
                number, datatype = LAYERS[layer]
                for (x0, y0), (x1, y1) in shapes:
                    self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
                continue
            grown = gdstk.offset(shapes, closing[layer], join="miter", use_union=True)
            number, datatype = LAYERS[layer]
            for polygon in gdstk.offset(grown, -closing[layer], join="miter", layer=number, datatype=datatype):
                self.cell.add(polygon)
        for polygon in self.cell.polygons:
            polygon.translate(0, height)
        for text in self.cell.labels:
            text.origin = (text.origin[0], snap(text.origin[1] + height))
        return self.cell


def draw_sense_amp(lib):
    cell = lib.new_cell("sense_amp")
    b = Block(cell)
    vss_x, vdd_x = sum(TRACKS["vss"]) / 2, sum(TRACKS["vdd"]) / 2
    rbl_x = sum(TRACKS["rbl"]) / 2
    fp_x, fn_x = 0.9, 3.7

    # input pair, B A A B on one diffusion with the tail in the middle of each half, and a
    # dummy poly on field at each end so the outer gates see poly on both sides. fn takes
    # the two end strips, whose extra junction and longer met1 offset the longer met2 run
    # of fp beside the vss and wbl tracks; no dummy diffusion, which would load one side
    pair_top, pair_w, pair_l = -0.58, 1.5, 0.3
    pair_length = 5 * SD + 4 * pair_l
    pair_x = MID - pair_length / 2
    strips, gates = b.row(pair_x, pair_top, [(pair_w, pair_l)] * 4, top=True)
    pair_bottom = pair_top - pair_w
    # inp on the inner gates from the top, inn on the outer gates from below, both on the
    # read bitline's x; the outer bar stands clear of the inner gates' endcaps
    b_y = -0.30
    b.bar(gates[1:3], pair_top, b_y)
    b.pad(rbl_x - 0.05, b_y, metal=True)
    b.via(rbl_x, b_y)
    a_y = pair_bottom - ENDCAP - 0.21 - 0.165
    b.bar([gates[0], gates[3]], pair_bottom, a_y)
    b.pad(rbl_x - 0.05, a_y, metal=True)
    b.via(rbl_x, a_y)
    # inn's met2 runs as far below its pad as inp's runs above its own
    inn_y = a_y + b_y
    b.vline("met2", rbl_x, inn_y - 0.185, a_y + 0.13, 0.2)
    b.via2(rbl_x, inn_y)
    b.hline("met3", 0, COLUMN_WIDTH, inn_y, 0.3)
    label(cell, "met3", "inn", 0.3, inn_y)

    # pair wiring: fn on the end strips, fp in the middle, tail between
    tail_row, fp_row, fn_row = (pair_bottom + offset for offset in (0.56, 0.94, 1.33))
    for k in (0, 4):
        b.mcon(strips[k], fn_row)
    b.hline("met1", strips[0], fn_x, fn_row)
    b.via(fn_x, fn_row)
    b.mcon(strips[2], fp_row)
    b.hline("met1", fp_x, strips[2], fp_row)
    b.via(fp_x, fp_row)
    for k in (1, 3):
        b.mcon(strips[k], tail_row)
    b.hline("met1", strips[1], strips[3], tail_row)

    # dummy poly 0.075 off the diffusion, the rule's least, tied to the rail beside it
    dummy_y = pair_bottom - 0.28
    dummy_gap = 0.075
    for edge, side, rail_x in ((pair_x, -1, vss_x), (pair_x + pair_length, 1, vdd_x)):
        near = edge + side * dummy_gap
        far = near + side * pair_l
        b.box("poly", near, pair_top + ENDCAP, far, dummy_y)
        centre = (near + far) / 2
        b.pad(centre, dummy_y, flat=True)
        b.hline("li", centre, rail_x, dummy_y, 0.17)
        b.rect("li", rail_x, dummy_y, 0.33, 0.17)
        b.mcon(rail_x, dummy_y)
        b.via(rail_x, dummy_y)

    # tail and latch clock nmos under the first two reset columns
    reset_x = MID - (5 * SD + 4 * 0.15) / 2
    nb_bottom = a_y - 0.165 - 0.21 - ENDCAP - 1.0
    saeb_x = reset_x + SD / 2 + 2 * (SD + 0.15)
    nb_strips, nb_gates = b.row(saeb_x - (2.5 * SD + 0.08 + 0.3), nb_bottom, [(0.7, 0.15), (1.0, 0.15)])
    # tail jogs over the vss strip of the clock nmos, clear of its li
    tail_y = nb_bottom + 1.26
    b.vline("li", strips[1], tail_y - 0.085, pair_bottom + 0.2, 0.17)
    b.hline("li", nb_strips[0], strips[1], tail_y, 0.17)
    b.vline("li", nb_strips[0], nb_bottom + 0.5, tail_y + 0.085, 0.17)
    nb_vss_y = nb_bottom + 0.35
    b.mcon(nb_strips[1], nb_vss_y)
    b.hline("met1", vss_x, nb_strips[1], nb_vss_y)
    b.via(vss_x, nb_vss_y)
    b.tap(0.62, nb_vss_y + 0.1, "p")
    b.box("met1", 0.62 - 0.145, nb_vss_y - 0.115, 0.62 + 0.145, nb_vss_y + 0.215)

    # reset pmos and latch clock pmos, all on sae
    sae_y = nb_bottom - 0.275
    pa_top = sae_y - 0.345
    pa_strips, pa_gates = b.row(reset_x, pa_top, [(1.0, 0.15)] * 4, top=True, kind="p")
    pa_bottom = pa_top - 1.0
    b.bar(pa_gates, pa_top, sae_y)
    for g in nb_gates:
        b.box("poly", g[0], sae_y, g[1], nb_bottom)
    b.box("poly", nb_gates[0][0], sae_y - 0.165, pa_gates[0][1], sae_y + 0.165)
    sae_x = 2.75
    b.pad(sae_x, sae_y, metal=True)
    b.via(sae_x, sae_y)
    b.via2(sae_x, sae_y)
    b.hline("met3", 0, COLUMN_WIDTH, sae_y, 0.3)
    label(cell, "met3", "sae", 0.3, sae_y)
    upper, lower = pa_top - 0.25, pa_top - 0.75
    b.mcon(pa_strips[0], upper)
    b.hline("met1", fp_x, pa_strips[0], upper)
    b.via(fp_x, upper)
    b.mcon(pa_strips[4], upper)
    b.hline("met1", pa_strips[4], fn_x, upper)
    b.via(fn_x, upper)
    for k in (1, 3):
        b.mcon(pa_strips[k], lower)
    b.hline("met1", pa_strips[1], vdd_x, lower)
    b.via(vdd_x, lower)
    b.tap(4.08, lower, "n")

    # latch tail, six fingers on saeb
    saeb_y = pa_bottom - ENDCAP - 0.21 - 0.165
    tail_top = saeb_y - 0.345
    t_strips, t_gates = b.row(MID - (7 * SD + 6 * 0.15) / 2, tail_top, [(1.0, 0.15)] * 6, top=True, kind="p")
    tail_bottom = tail_top - 1.0
    b.bar(t_gates, tail_top, saeb_y)
    b.pad(saeb_x, saeb_y)
    b.box("li", saeb_x - 0.085, saeb_y, saeb_x + 0.085, pa_top)
    b.box("li", saeb_x - 0.085, pa_top, saeb_x + 0.085, nb_bottom)
    upper, lower = tail_top - 0.25, tail_top - 0.75
    for k in (1, 3, 5):
        b.mcon(t_strips[k], upper)
    b.hline("met1", t_strips[1], vdd_x, upper)
    b.via(vdd_x, upper)
    for k in (0, 2, 4, 6):
        b.mcon(t_strips[k], lower)
    b.hline("met1", t_strips[0], t_strips[6], lower)

    # latch pmos, low threshold, mirrored about the middle strip
    lvt_top = tail_bottom - 0.47
    lvt_w = 1.5
    l_strips, l_gates = b.row(MID - (5 * SD + 4 * 0.35) / 2, lvt_top, [(lvt_w, 0.35)] * 4, top=True, kind="p")
    lvt_bottom = lvt_top - lvt_w
    b.box("lvtn", l_gates[0][0] - 0.18, lvt_bottom - 0.18, l_gates[3][1] + 0.18, lvt_top + 0.18)
    top_y = lvt_top - 0.25
    for k in (0, 2, 4):
        b.mcon(l_strips[k], top_y)
    b.box("met1", t_strips[0] - 0.145, top_y - 0.115, t_strips[6] + 0.145, lower + 0.115)
    b.hline("met1", l_strips[0], l_strips[4], top_y)
    nwell_top = pa_top + 0.18
    b.box("nwell", 0, lvt_bottom - 0.18, COLUMN_WIDTH, nwell_top)

    # cross coupling: gate bars below the pmos, poly straight down to the nmos pair
    bar_y = lvt_bottom - 0.32
    b.bar(l_gates[:2], lvt_bottom, lvt_bottom - 0.15, height=0.15)
    b.bar(l_gates[2:], lvt_bottom, lvt_bottom - 0.15, height=0.15)
    ln_pad, lp_pad = MID - 0.28, MID + 0.28
    b.pad(ln_pad, bar_y, metal=True)
    b.pad(lp_pad, bar_y, metal=True)
    cross_n = lvt_bottom + 0.25
    b.vline("met1", ln_pad, bar_y, cross_n)
    b.mcon(l_strips[3], cross_n)
    b.hline("met1", ln_pad, l_strips[3], cross_n)

    # latch nmos: cross pair in the middle, fp and fn pulldowns outside
    nl_top = bar_y - 0.085 - 0.24
    nl_w = 1.5
    n_gates = [(nl_w, 0.15), (nl_w, 0.15), (1.0, 0.25), (1.0, 0.25), (nl_w, 0.15), (nl_w, 0.15)]
    n_strips, nl_gates = b.row(MID - (7 * SD + 0.16 + 4 * 0.15 + 2 * 0.25) / 2, nl_top, n_gates, top=True)
    nl_bottom = nl_top - nl_w
    for g in nl_gates[2:4]:
        b.box("poly", g[0], nl_top, g[1], bar_y)
    cross_p = nl_top - 0.25
    b.vline("met1", lp_pad, cross_p, bar_y)
    b.mcon(n_strips[2], cross_p)
    b.hline("met1", n_strips[2], lp_pad, cross_p)
    for upper_x, lower_x in ((l_strips[1], n_strips[2]), (l_strips[3], n_strips[4])):
        b.box("li", upper_x - 0.085, nl_top - 0.3, upper_x + 0.085, lvt_bottom + 0.2)
        b.box("li", min(upper_x, lower_x) - 0.085, nl_top - 0.3, max(upper_x, lower_x) + 0.085, nl_top - 0.1)
    pair_y = nl_top - 0.75
    for k in (0, 2):
        b.mcon(n_strips[k], pair_y)
    b.hline("met1", n_strips[0], n_strips[2], pair_y)
    for k in (4, 6):
        b.mcon(n_strips[k], pair_y)
    b.hline("met1", n_strips[4], n_strips[6], pair_y)
    vss_y = nl_top - 1.25
    b.mcon(n_strips[3], pair_y)
    b.vline("met1", n_strips[3], vss_y, pair_y)
    for k in (1, 5):
        b.mcon(n_strips[k], vss_y)
    b.hline("met1", vss_x, n_strips[5], vss_y)
    b.via(vss_x, vss_y)

    # fp and fn bars below the latch nmos
    fbar_y = nl_bottom - 0.275
    for group, x in ((nl_gates[:2], fp_x), (nl_gates[4:], fn_x)):
        b.bar(group, nl_bottom, fbar_y, reach=[x])
        b.pad(x, fbar_y, metal=True)
        b.via(x, fbar_y)
    b.vline("met2", fp_x, fbar_y - 0.13, fp_row + 0.13, 0.2)
    b.vline("met2", fn_x, fbar_y - 0.13, fn_row + 0.13, 0.2)

    # lp and ln down to the logic rows
    ln_y = fbar_y - 0.54
    lp_y = ln_y - 0.42
    b.vline("li", n_strips[2], lp_y - 0.085, nl_bottom + 0.2, 0.17)
    b.mcon(n_strips[2], lp_y)
    b.vline("li", n_strips[4], ln_y - 0.085, nl_bottom + 0.2, 0.17)

    # sr latch and output inverters: nmos row over pmos row, outputs on shared strips
    sr_x = 0.315
    sr_n = lp_y - 1.275
    sr_p = sr_n - 2.965
    wide = SD + 0.08
    sr_widths = [SD, wide, wide, SD, wide, wide, SD]
    sr_ns, sr_ng = b.row(sr_x, sr_n, [(1.0, 0.15)] * 2 + [(0.42, 0.15)] * 2 + [(1.0, 0.15)] * 2,
                         widths=sr_widths)
    sr_ps, sr_pg = b.row(sr_x, sr_p, [(1.0, 0.15), (2.0, 0.15), (0.42, 0.15), (0.42, 0.15), (2.0, 0.15),
                                      (1.0, 0.15)], kind="p", widths=sr_widths)
    sr_gx = [(g[0] + g[1]) / 2 for g in sr_ng]
    for k in (0, 2, 3, 5):
        b.box("poly", sr_pg[k][0], sr_pg[k][2], sr_pg[k][1], sr_n)
    for k, y in ((0, lp_y), (4, lp_y), (1, ln_y), (5, ln_y)):
        b.box("poly", sr_ng[k][0], sr_ng[k][2], sr_ng[k][1], y)
        b.pad(sr_gx[k], y, metal=True, flat=True)
    b.hline("li", n_strips[4], sr_gx[5], ln_y, 0.17)
    b.hline("met1", sr_gx[0], sr_gx[4], lp_y)
    b.hline("met1", sr_gx[1], sr_gx[5], ln_y)

    # lpb and lnb: shared strips, then over to the pmos gates of the other side
    for k in (0, 6):
        b.vline("li", sr_ps[k], sr_p + 0.8, sr_n + 0.2, 0.17)
    cross_y = sr_p + 2.35
    for k, strip, shift in ((1, 0, 0.0), (4, 6, 0.04)):
        b.box("poly", sr_pg[k][0], sr_pg[k][2], sr_pg[k][1], cross_y)
        b.pad(sr_gx[k] + shift, cross_y)
        b.hline("li", sr_ps[strip], sr_gx[k] + shift, cross_y, 0.17)

    # dsab and dsa: shared strips in met1, cross-coupled gates between the rows
    for k in (2, 4):
        b.mcon(sr_ps[k], sr_p + 1.8, upright=True)
        b.mcon(sr_ns[k], sr_n + 0.15, upright=True)
        b.vline("met1", sr_ps[k], sr_p + 1.4 - 0.115, sr_n + 0.15)
    dsa_y, dsab_y = sr_n - 0.275, sr_n - 0.645
    b.pad(sr_gx[2], dsa_y, flat=True)
    b.hline("li", sr_gx[2], sr_gx[2] + 0.265, dsa_y, 0.17)
    b.mcon(sr_gx[2] + 0.18, dsa_y)
    b.hline("met1", sr_gx[2] + 0.18, sr_ps[4], dsa_y)
    b.pad(sr_gx[3] + 0.06, dsab_y, flat=True)
    b.box("poly", sr_pg[3][0], dsab_y, sr_pg[3][1], dsab_y + 0.165)
    b.hline("li", sr_gx[3] - 0.245, sr_gx[3], dsab_y, 0.17)
    b.mcon(sr_gx[3] - 0.16, dsab_y)
    b.hline("met1", sr_ps[2], sr_gx[3] - 0.16, dsab_y)

    # rails and taps of the sr rows
    rail_n = sr_n + 0.7
    b.vline("li", sr_ns[3], sr_n + 0.2, rail_n + 0.085, 0.17)
    for k in (1, 3, 5):
        b.mcon(sr_ns[k], rail_n)
        b.mcon(sr_ps[k], sr_p + 0.21)
    b.hline("met1", vss_x, 4.04, rail_n)
    b.via(vss_x, rail_n)
    b.tap(4.04, rail_n, "p")
    b.hline("met1", sr_ps[1], vdd_x, sr_p + 0.21)
    b.via(vdd_x, sr_p + 0.21)
    b.tap(4.04, sr_p + 0.21, "n")

    # dsa onto its track
    dsa_x = sum(TRACKS["dsa"]) / 2
    b.hline("met1", sr_ps[4], dsa_x, sr_p + 1.4)
    b.via(dsa_x, sr_p + 1.4, upright=True)

    # q latch: pmos row under the sr pmos, nmos row below, qen inverter on the right
    q_x = 0.335
    q_p = sr_p - 0.47
    q_n = q_p - 3.1
    bare = SD - 0.04
    q_widths = [SD, SD, bare, wide, bare, SD, SD]
    q_ps, q_pg = b.row(q_x, q_p, [(0.42, 0.15)] * 3 + [(2.0, 0.15)] * 3, top=True, kind="p",
                       widths=q_widths, bare=(2, 4))
    q_ns, q_ng = b.row(q_x, q_n, [(0.42, 0.15)] * 3 + [(1.0, 0.15)] * 3, top=True,
                       widths=q_widths, bare=(2, 4))
    inv_x = q_pg[-1][1] + q_widths[-1] + 0.27
    inv_ps, inv_pg = b.row(inv_x, q_p, [(0.84, 0.15)], top=True, kind="p")
    inv_ns, inv_ng = b.row(inv_x, q_n, [(0.42, 0.15)], top=True)
    q_gx = [(g[0] + g[1]) / 2 for g in q_ng]
    inv_gx = (inv_ng[0][0] + inv_ng[0][1]) / 2
    for k, gate in enumerate(q_pg + inv_pg):
        if k not in (1, 4):
            b.box("poly", gate[0], gate[2], gate[1], q_n)

    # clocked gates that differ between the rows, qen and qenb
    g5_x = (q_pg[0][1] + q_pg[2][0]) / 2
    g2_x = (q_pg[3][1] + q_pg[5][0]) / 2
    b.box("poly", q_pg[1][0], q_pg[1][2], q_pg[1][1], q_p - 0.77)
    b.pad(g5_x, q_p - 0.77, metal=True)
    b.via(g5_x, q_p - 0.77, upright=True)
    qenb_y = q_p - 2.35
    b.box("poly", q_pg[4][0], q_pg[4][2], q_pg[4][1], qenb_y)
    b.pad(g2_x, qenb_y, metal=True, flat=True)
    b.box("poly", q_ng[1][0], q_n, q_ng[1][1], qenb_y + 0.15)
    b.pad(g5_x, qenb_y + 0.15, metal=True, flat=True)
    b.vline("met1", g5_x, qenb_y, qenb_y + 0.15)
    b.vline("met1", inv_ps[1], q_n - 0.2, q_p - 0.65)
    b.mcon(inv_ps[1], q_p - 0.65, upright=True)
    b.mcon(inv_ns[1], q_n - 0.2, upright=True)
    b.hline("met1", g5_x, inv_ps[1], qenb_y)

    # qy back to the feedback gate
    b.mcon(q_ps[0], q_p - 0.25, upright=True)
    b.mcon(q_ns[0], q_n - 0.2, upright=True)
    b.vline("met1", q_ps[0], q_n - 0.2, q_p - 0.25)
    qy_x = q_ps[3] - 0.145 - 0.32
    b.pad(qy_x, q_p - 1.5, metal=True)
    b.hline("met1", q_ps[0], qy_x, q_p - 1.5)

    # qx to the inverter and buffer gates
    qx_y = q_p - 2.72
    b.vline("li", q_ps[3], q_n - 0.2, q_p - 1.8, 0.17)
    b.mcon(q_ps[3], qx_y)
    b.pad(q_gx[0], qx_y, flat=True)
    b.hline("li", q_gx[0], q_ps[1] + 0.085, qx_y, 0.17)
    b.mcon(q_ps[1], qx_y)
    b.pad(q_gx[5] + 0.06, qx_y, metal=True)
    b.hline("met1", q_ps[1], q_gx[5] + 0.06, qx_y)

    # q on met2 between the two output strips
    q_wire = 3.03
    for strip, y in ((q_ps[6], q_p - 1.0), (q_ns[6], q_n - 0.25)):
        b.mcon(strip, y)
        b.hline("met1", q_wire, strip, y, 0.26)
        b.via(q_wire, y, upright=True)
    b.vline("met2", q_wire, q_n - 0.25, q_p - 1.0, 0.26)
    label(cell, "met2", "q", q_wire, q_p - 1.5)

    # rails of the q rows
    for x in (q_ps[1], q_ps[5], inv_ps[0]):
        b.mcon(x, q_p - 0.21)
    b.hline("met1", q_ps[1], vdd_x, q_p - 0.21)
    b.via(vdd_x, q_p - 0.21)
    rail_q = q_n - 0.7
    for x in (q_ns[1], inv_ns[0]):
        b.vline("li", x, rail_q - 0.085, q_n - 0.2, 0.17)
    for x in (q_ns[1], q_ns[5], inv_ns[0]):
        b.mcon(x, rail_q)
    b.hline("met1", vss_x, inv_ns[0], rail_q)
    b.via(vss_x, rail_q)

    # dsa gate below the nmos row
    dsa_gate_y = q_n - 1.275
    b.box("poly", q_ng[3][0], q_ng[3][2], q_ng[3][1], dsa_gate_y)
    b.pad(q_gx[3] - 0.06, dsa_gate_y, metal=True, flat=True)
    b.hline("met1", q_gx[3] - 0.06, dsa_x, dsa_gate_y)
    b.via(dsa_x, dsa_gate_y, upright=True)

    # qen line along the bottom
    qen_y = q_n - 1.75
    for g, x in ((q_ng[4], q_gx[4]), (inv_ng[0], inv_gx)):
        b.box("poly", g[0], g[2], g[1], qen_y)
        b.pad(x, qen_y, metal=True)
    b.hline("met1", 0, COLUMN_WIDTH, qen_y)
    b.via(g5_x, qen_y, upright=True)
    b.vline("met2", g5_x, qen_y, q_p - 0.77, 0.26)
    label(cell, "met1", "qen", 0.3, qen_y)

    # one nwell over both pmos rows
    b.box("nwell", 0, q_p - 2.18, COLUMN_WIDTH, sr_p + 2.18)

    bottom = qen_y - 0.275
    height = -bottom
    b.box("met2", TRACKS["dsa"][0], bottom, TRACKS["dsa"][1], sr_p + 1.4)
    b.vline("met2", rbl_x, b_y - 0.13, 0, 0.2)
    b.finish(height)
    for name in ("vss", "wbl", "vdd"):
        track(cell, name, 0, height)
        label(cell, "met2", name, sum(TRACKS[name]) / 2, height - 0.2)
    label(cell, "met2", "inp", rbl_x, height - 0.2)
    label(cell, "met2", "dsa", dsa_x, 0.2)
    return cell


# write driver

GATE = 0.15


def centre(span):
    return (span[0] + span[1]) / 2


def li_column(cell, x, y0, y1):
    box(cell, "li", x - 0.085, y0, x + 0.085, y1)


def licon_li(cell, x, y, vertical=True):
    cut(cell, "licon", x, y, li=(0.17, 0.34) if vertical else (0.34, 0.17))


def mcon(cell, x, y, size=(0.26, 0.32)):
    cut(cell, "mcon", x, y, met1=size)


def via1(cell, x, y, size=(0.26, 0.32)):
    cut(cell, "via", x, y, met1=size, met2=size)


def via2(cell, x, y):
    cut(cell, "via2", x, y, met2=(0.28, 0.37), met3=0.39)


def gate_pad(cell, x, y, vertical_li=True):
    """Poly pad 0.27 wide and 0.33 tall with its licon and li."""
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    licon_li(cell, x, y, vertical_li)


def strip(cell, x, y0, y1):
    """Licons and li down the middle of a source or drain strip from y0 to y1."""
    ys = [y0 + offset for offset in contacts(y1 - y0)]
    for y in ys:
        cut(cell, "licon", x, y)
    span = (min(ys) - 0.165, max(ys) + 0.165)
    li_column(cell, x, *span)
    return span


def row(x0, widths):
    """Spans of strips and gates from left to right, with None standing for a gate."""
    spans, x = [], x0
    for width in widths:
        width = GATE if width is None else width
        spans.append((x, x + width))
        x += width
    return spans


def draw_write_driver(lib):
    cell = lib.new_cell("write_driver")
    width = COLUMN_WIDTH

    # edges of the four rows that face the two gate gaps
    nmos_a = 0.815
    pmos_a = nmos_a + 1.135
    pmos_b = pmos_a + 2.15
    nmos_b = pmos_b + 1.055
    top = nmos_b + 0.81
    pad_a_low, pad_a_high = nmos_a + 0.275, pmos_a - 0.32
    pad_b_low, pad_b_high = pmos_b + 0.32, nmos_b - 0.275
    pad_pass_sel = nmos_b - 0.30
    rail_vdd = pmos_a + 0.95

    # lower pair: xb inverter, wbl inverter, keeper, mx-x pass gate
    spans = row(0.315, [0.29, None, 0.28, None, 0.33, None, 0.29, None, 0.33, None,
                        0.69, None, 0.28, None, 0.29])
    strips, gates = spans[0::2], spans[1::2]
    strip_x = [centre(span) for span in strips]
    nmos_width = [0.42, 0.42, 0.5, 0.5, 0.42, 0.42, 0.42]
    pmos_width = [0.84, 0.84, 1.0, 1.0, 0.42, 0.42, 0.42]

    def diffusion(widths, edge, sign):
        # A strip between gates of two widths keeps the narrower width for 0.08 next to
        # the narrower gate, so that gate's end cap clears the wider diffusion.
        for span, w in zip(gates, widths):
            box(cell, "diff", span[0], edge, span[1], edge + sign * w)
        for k, span in enumerate(strips):
            left = widths[max(k - 1, 0)]
            right = widths[min(k, len(gates) - 1)]
            if left == right:
                box(cell, "diff", span[0], edge, span[1], edge + sign * left)
            elif left < right:
                box(cell, "diff", span[0], edge, span[0] + 0.08, edge + sign * left)
                box(cell, "diff", span[0] + 0.08, edge, span[1], edge + sign * right)
            else:
                box(cell, "diff", span[0], edge, span[1] - 0.08, edge + sign * left)
                box(cell, "diff", span[1] - 0.08, edge, span[1], edge + sign * right)

    diffusion(nmos_width, nmos_a, -1)
    diffusion(pmos_width, pmos_a, +1)

    nmos_li, pmos_li = [], []
    for k, x in enumerate(strip_x):
        near = [j for j in (k - 1, k) if 0 <= j < len(gates)]
        nmos_li.append(strip(cell, x, nmos_a - min(nmos_width[j] for j in near), nmos_a))
        pmos_li.append(strip(cell, x, pmos_a, pmos_a + min(pmos_width[j] for j in near)))

    # gates 0 to 4 span both rows
    for k in range(5):
        box(cell, "poly", gates[k][0], nmos_a - nmos_width[k] - 0.13,
            gates[k][1], pmos_a + pmos_width[k] + 0.13)

    # x gate bar and pad
    box(cell, "poly", 0.325, pad_a_high - 0.075, gates[1][1], pad_a_high + 0.075)
    box(cell, "poly", 0.325, pad_a_high - 0.165, gates[0][0], pad_a_high + 0.165)
    licon_li(cell, strip_x[0], pad_a_high)

    # xb gate bar and pad
    box(cell, "poly", gates[2][0], pad_a_low - 0.075, gates[4][1], pad_a_low + 0.075)
    box(cell, "poly", gates[3][1], pad_a_low - 0.165, gates[4][0], pad_a_low + 0.165)
    licon_li(cell, strip_x[4], pad_a_low, vertical=False)

    # The keeper and the mx-x gate take their clocks in opposite order. Wen runs from the
    # pmos of gate 5 down a jog to the nmos of gate 6, and wenb has a pad on each stub.
    left, right = gates[5], gates[6]
    jog = (nmos_a + 0.45, nmos_a + 0.60)
    pad_left = left[0] - 0.21 - 0.135
    pad_right = strip_x[7] + 0.34
    box(cell, "poly", left[0], nmos_a - 0.55, left[1], nmos_a + 0.23)
    box(cell, "poly", pad_left - 0.135, nmos_a + 0.08, left[1], nmos_a + 0.23)
    gate_pad(cell, pad_left, pad_a_low, vertical_li=False)
    box(cell, "poly", left[0], jog[0], left[1], pmos_a + 0.55)
    box(cell, "poly", pad_left - 0.135, pmos_a - 0.23, left[1], pmos_a - 0.08)
    gate_pad(cell, pad_left, pad_a_high)
    box(cell, "poly", left[0], jog[0], right[1], jog[1])
    box(cell, "poly", right[0], nmos_a - 0.55, right[1], jog[1])
    box(cell, "poly", right[0], pmos_a - 0.23, right[1], pmos_a + 0.55)
    box(cell, "poly", right[0], pmos_a - 0.23, pad_right + 0.135, pmos_a - 0.08)
    gate_pad(cell, pad_right, pad_a_high)

    # xb, x and mx straps
    mx_y = pmos_a + 0.55
    li_column(cell, strip_x[1], nmos_li[1][0], pmos_li[1][1])
    li_column(cell, strip_x[6], nmos_li[6][0], pmos_li[6][1])
    li_column(cell, strip_x[7], nmos_li[7][0], mx_y + 0.085)
    box(cell, "li", strip_x[1] - 0.085, pad_a_low - 0.085, strip_x[4] + 0.085, pad_a_low + 0.085)

    # supply strips to their rails
    for k in (0, 2, 4):
        li_column(cell, strip_x[k], 0.115, nmos_li[k][1])
        mcon(cell, strip_x[k], 0.2, (0.29, 0.26))
        li_column(cell, strip_x[k], pmos_li[k][0], rail_vdd + 0.085)
        mcon(cell, strip_x[k], rail_vdd, (0.29, 0.26))
    box(cell, "met1", 0.1, 0.07, 4.3, 0.33)
    via1(cell, centre(TRACKS["vss"]), 0.2, (0.32, 0.26))

    # wbl to its track
    for y in (0.6, pmos_a + 0.55):
        mcon(cell, strip_x[3], y, (0.32, 0.26))
        via1(cell, strip_x[3], y, (0.32, 0.26))
        box(cell, "met2", TRACKS["wbl"][0], y - 0.13, strip_x[3] + 0.16, y + 0.13)
    track(cell, "wbl", 0.47, top)

    # x pad to the x strap
    x_y = pmos_a + 0.21
    mcon(cell, strip_x[0], pad_a_high)
    box(cell, "met1", strip_x[0] - 0.13, pad_a_high, strip_x[0] + 0.13, x_y + 0.07)
    box(cell, "met1", strip_x[0] - 0.13, x_y - 0.07, strip_x[6], x_y + 0.07)
    mcon(cell, strip_x[6], x_y, (0.32, 0.26))

    # wenb pads and lane, between the dsa and vdd tracks
    wenb_lane = 3.72
    mcon(cell, pad_left, pad_a_low)
    mcon(cell, pad_right, pad_a_high)
    box(cell, "met1", pad_left - 0.13, pad_a_low - 0.13, pad_right + 0.13, pad_a_low + 0.13)
    box(cell, "met1", pad_right - 0.13, pad_a_low - 0.13, pad_right + 0.13, pad_a_high)
    via1(cell, wenb_lane, pad_a_low)

    # wen pad up to the wen line
    wen_line = (pmos_a + 0.535, pmos_a + 0.935)
    mcon(cell, pad_left, pad_a_high)
    via1(cell, pad_left, pad_a_high)
    via2(cell, pad_left, pad_a_high)
    box(cell, "met3", pad_left - 0.195, pad_a_high, pad_left + 0.195, wen_line[1])
    box(cell, "met3", 0.0, wen_line[0], width, wen_line[1])

    # n tap and vdd rail
    tap_x = 4.10
    box(cell, "tap", tap_x - 0.145, rail_vdd - 0.205, tap_x + 0.145, rail_vdd + 0.205)
    licon_li(cell, tap_x, rail_vdd, vertical=False)
    mcon(cell, tap_x, rail_vdd, (0.29, 0.26))
    box(cell, "met1", 0.33, rail_vdd - 0.13, 4.42, rail_vdd + 0.175)
    via1(cell, centre(TRACKS["vdd"]), rail_vdd, (0.32, 0.26))
    track(cell, "vdd", rail_vdd - 0.16, top)

    # Upper pair: wen and sel inverters, then the two select gates. The select pmos are
    # mirrored so that both gates have straight poly, and d and dsa cross over in metal.
    inverters = row(0.315, [0.29, None, 0.29, None, 0.29])
    selects = row(1.855, [0.29, None, 0.29, None, 0.29])
    inv_x = [centre(inverters[k]) for k in (0, 2, 4)]    # wenb, supply, selb
    sel_x = [centre(selects[k]) for k in (0, 2, 4)]      # d or dsa, mx, dsa or d
    for spans, pmos in ((inverters, 0.84), (selects, 0.42)):
        box(cell, "diff", spans[0][0], pmos_b - pmos, spans[4][1], pmos_b)
        box(cell, "diff", spans[0][0], nmos_b, spans[4][1], nmos_b + 0.42)
        for span in (spans[1], spans[3]):
            box(cell, "poly", span[0], pmos_b - pmos - 0.13, span[1], nmos_b + 0.55)
    inv_pmos_li = [strip(cell, x, pmos_b - 0.84, pmos_b) for x in inv_x]
    inv_nmos_li = [strip(cell, x, nmos_b, nmos_b + 0.42) for x in inv_x]
    for x in sel_x:
        strip(cell, x, pmos_b - 0.42, pmos_b)
    sel_nmos_li = [strip(cell, x, nmos_b, nmos_b + 0.42) for x in sel_x]

    # gate pads
    pad_wen, pad_sel = centre(inverters[1]), centre(inverters[3])
    pad_selb, pad_pass = sel_x[0] + 0.10, sel_x[2] - 0.10
    gate_pad(cell, pad_wen, pad_b_low)
    gate_pad(cell, pad_sel, pad_b_high, vertical_li=False)
    gate_pad(cell, pad_selb, pad_b_low)
    gate_pad(cell, pad_pass, pad_pass_sel)
    box(cell, "li", pad_wen, pad_b_low - 0.085, inv_x[1] + 0.085, pad_b_low + 0.085)
    box(cell, "li", inv_x[1] - 0.085, pad_b_high - 0.085, pad_sel + 0.17, pad_b_high + 0.085)

    # wen down to the wen line
    mcon(cell, inv_x[1], pad_b_low, (0.32, 0.26))
    via1(cell, inv_x[1], pad_b_low, (0.32, 0.26))
    box(cell, "met2", inv_x[1] - 0.07, centre(wen_line), inv_x[1] + 0.07, pad_b_low)
    via2(cell, inv_x[1], centre(wen_line))

    # sel up to the sel line
    for x, y in ((inv_x[1], pad_b_high), (pad_pass, pad_pass_sel)):
        mcon(cell, x, y, (0.28, 0.32))
        via1(cell, x, y, (0.28, 0.32))
        via2(cell, x, y)
    box(cell, "met3", 0.0, pad_pass_sel - 0.195, width, pad_b_high + 0.195)

    # selb strap and li to its pad
    nmos_y = nmos_b + 0.21
    mcon(cell, inv_x[2], nmos_y, (0.32, 0.26))
    mcon(cell, inv_x[2], pmos_b - 0.25)
    box(cell, "met1", inv_x[2] - 0.07, pmos_b - 0.25, inv_x[2] + 0.07, nmos_y)
    li_column(cell, inv_x[2], inv_pmos_li[2][1] - 0.1, pad_b_low + 0.085)
    box(cell, "li", inv_x[2] - 0.085, pad_b_low - 0.085, pad_selb, pad_b_low + 0.085)

    # wenb strap, then under the select pmos and over to its lane
    wenb_y, wenb_x = pmos_b - 0.68, 1.90
    mcon(cell, inv_x[0], nmos_y, (0.32, 0.26))
    li_column(cell, inv_x[0], wenb_y - 0.085, inv_pmos_li[0][1])
    mcon(cell, inv_x[0], wenb_y)
    box(cell, "met1", inv_x[0] - 0.07, wenb_y, inv_x[0] + 0.07, nmos_y)
    box(cell, "met1", inv_x[0], wenb_y - 0.07, wenb_x, wenb_y + 0.07)
    via1(cell, wenb_x, wenb_y, (0.28, 0.32))
    via2(cell, wenb_x, wenb_y)
    box(cell, "met3", wenb_x - 0.195, wenb_y - 0.195, wenb_lane + 0.195, wenb_y + 0.195)
    via2(cell, wenb_lane, wenb_y)
    box(cell, "met2", wenb_lane - 0.07, pad_a_low, wenb_lane + 0.07, wenb_y)

    # mx strap down to the lower pair
    mx_x, mx_top = sel_x[1], pmos_b - 0.6
    li_column(cell, mx_x, mx_top - 0.085, sel_nmos_li[1][1])
    mcon(cell, mx_x, mx_top)
    via1(cell, mx_x, mx_top)
    box(cell, "met2", mx_x - 0.07, mx_y, mx_x + 0.07, mx_top)
    via1(cell, mx_x, mx_y, (0.32, 0.26))
    box(cell, "met1", mx_x, mx_y - 0.07, strip_x[7], mx_y + 0.07)
    mcon(cell, strip_x[7], mx_y, (0.32, 0.26))

    # d across the select gates
    d_y = pad_b_low + 0.05
    mcon(cell, sel_x[0], nmos_y, (0.32, 0.26))
    mcon(cell, sel_x[2], pmos_b - 0.21, (0.29, 0.29))
    box(cell, "met1", sel_x[0] - 0.07, d_y - 0.07, sel_x[0] + 0.07, nmos_y)
    box(cell, "met1", sel_x[0] - 0.07, d_y - 0.07, sel_x[2] + 0.07, d_y + 0.07)
    box(cell, "met1", sel_x[2] - 0.07, pmos_b - 0.21, sel_x[2] + 0.07, d_y + 0.07)

    # dsa track and branches
    for x, y in ((sel_x[2], nmos_b + 0.17), (sel_x[0], pmos_b - 0.21)):
        mcon(cell, x, y, (0.32, 0.26))
        via1(cell, x, y, (0.32, 0.26))
        box(cell, "met2", x, y - 0.07, TRACKS["dsa"][1], y + 0.07)
    track(cell, "dsa", pmos_b - 0.28, top)

    # top vss rail and p tap
    rail_vss = nmos_b + 0.61
    ptap_x = 3.80
    li_column(cell, inv_x[1], inv_nmos_li[1][0], rail_vss + 0.085)
    mcon(cell, inv_x[1], rail_vss, (0.29, 0.26))
    box(cell, "tap", ptap_x - 0.15, nmos_b, ptap_x + 0.15, nmos_b + 0.42)
    licon_li(cell, ptap_x, nmos_b + 0.21)
    li_column(cell, ptap_x, nmos_b + 0.04, rail_vss + 0.085)
    mcon(cell, ptap_x, rail_vss, (0.29, 0.26))
    box(cell, "met1", 0.27, rail_vss - 0.13, 3.96, rail_vss + 0.13)
    via1(cell, centre(TRACKS["vss"]), rail_vss, (0.32, 0.26))
    track(cell, "vss", 0.07, top)

    # The upper inverter takes vdd from a raised mcon, so its li keeps 0.17 from the xb strip below.
    li_column(cell, inv_x[1], rail_vdd - 0.025, inv_pmos_li[1][1])
    mcon(cell, inv_x[1], rail_vdd + 0.06, (0.29, 0.23))

    # implants, well and npc
    box(cell, "nsdm", 0.19, nmos_a - 0.625, strips[7][1] + 0.125, nmos_a + 0.125)
    box(cell, "nsdm", 0.19, nmos_b - 0.125, selects[4][1] + 0.125, nmos_b + 0.545)
    box(cell, "nsdm", tap_x - 0.27, rail_vdd - 0.33, tap_x + 0.27, rail_vdd + 0.33)
    box(cell, "psdm", 0.19, pmos_a - 0.125, selects[4][1] + 0.125, pmos_b + 0.125)
    box(cell, "psdm", 0.19, pmos_a - 0.125, strips[7][1] + 0.125, pmos_a + 0.545)
    box(cell, "psdm", ptap_x - 0.275, nmos_b - 0.125, ptap_x + 0.275, nmos_b + 0.545)
    box(cell, "nwell", 0.0, pmos_a - 0.18, width, pmos_b + 0.18)
    # npc encloses every poly licon by 0.1 (licon.15): the half licon 0.085 plus 0.1 past the
    # outermost pad, the wenb pad at pad_right, and 0.275 from the npc of a column abutted on the right
    box(cell, "npc", 0.2, pad_a_low - 0.185, pad_right + 0.185, pad_a_high + 0.185)
    box(cell, "npc", 0.2, pad_b_low - 0.185, 3.2, pad_b_high + 0.185)

    # ports
    for name in ("vss", "vdd", "wbl", "dsa"):
        label(cell, "met2", name, centre(TRACKS[name]), top - 0.2)
    label(cell, "met3", "sel", 0.3, pad_b_high)
    label(cell, "met3", "wen", 0.3, centre(wen_line))
    label(cell, "met1", "d", centre((sel_x[0], sel_x[2])), d_y)
    return cell


# column

ROWS = 16

# between the last cell and the precharge, where met3 keeps 1.34 from every capm
STRAP_HEIGHT = 1.3

# leaf labels that name a port of the column, under the column's name
COLUMN_PORTS = {
    "write_driver": {"d": "d", "sel": "sel", "wen": "wen", "vdd": "vdd", "vss": "vss"},
    "sense_amp": {"sae": "sae", "qen": "qen", "inn": "vref", "q": "q"},
    "rbl_precharge": {"pre_b": "pre_b"},
}


def place(column, leaf, y, names):
    column.add(gdstk.Reference(leaf, (0, snap(y))))
    for text in leaf.labels:
        if text.text in names:
            x, ty = text.origin
            column.add(gdstk.Label(names[text.text], (x, snap(ty + y)), layer=text.layer, texttype=text.texttype))


def height(cell):
    (_, bottom), (_, top) = cell.bounding_box()
    if bottom < -1e-6:
        raise ValueError(f"{cell.name} reaches below its origin")
    return top


def draw_edram_column(lib, leaves):
    column = lib.new_cell("edram_column")
    y = 0.0
    for name in ("write_driver", "sense_amp"):
        place(column, leaves[name], y, COLUMN_PORTS[name])
        y += height(leaves[name])
    first_cell = y

    for row in range(ROWS):
        place(column, leaves["edram_cell"], y, {"wwl": f"wwl{row}", "rwl": f"rwl{row}"})
        y += CELL_HEIGHT

    # the cells' met4 sheet comes down to the vss track here
    vss_x = sum(TRACKS["vss"]) / 2
    strap_y = y + STRAP_HEIGHT - 0.4
    track(column, "vss", y, y + STRAP_HEIGHT)
    track(column, "vdd", y, y + STRAP_HEIGHT)
    track(column, "rbl", y, y + STRAP_HEIGHT)
    box(column, "met4", 0.0, y, COLUMN_WIDTH, strap_y + 0.25)
    stack(column, vss_x, strap_y, "met2", "met4")
    label(column, "met4", "vss", COLUMN_WIDTH / 2, first_cell + 0.4)
    y += STRAP_HEIGHT

    place(column, leaves["rbl_precharge"], y, COLUMN_PORTS["rbl_precharge"])
    return column


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    leaves = {
        "edram_cell": draw_edram_cell(lib),
        "rbl_precharge": draw_rbl_precharge(lib),
        "sense_amp": draw_sense_amp(lib),
        "write_driver": draw_write_driver(lib),
    }
    cells = dict(leaves, edram_column=draw_edram_column(lib, leaves))
    for name, cell in cells.items():
        one = gdstk.Library(unit=1e-6, precision=1e-9)
        one.add(cell, *cell.dependencies(True))
        one.write_gds(str(out / f"{name}.gds"))


def main():
    parser = argparse.ArgumentParser(description="draw the eDRAM column")
    parser.add_argument("--out", default="build/layout", type=pathlib.Path)
    args = parser.parse_args()
    build(args.out)


if __name__ == "__main__":
    main()
