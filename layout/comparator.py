#!/usr/bin/env python3
"""Draws build/gds/comparator.gds: the Cinsar comparator and its two trim arrays, by hand in gdstk.

Every W, L and unit count comes from cells/comparator.spice and cells/trim_array.spice. The drawing
is in rows of fingers: source and drain strips go up or down in metal 1 to horizontal metal-2 buses
(one level per net in each band), and each net has vertical metal-3 trunks at fixed columns that drop
a via onto every bus of its net that they cross. x = 0 is the comparator's axis of symmetry.
"""
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "comparator.gds"

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
         "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "npc": (95, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}
SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

SD = 0.33       # source/drain strip between gates: licon 0.17 and 0.08 to each gate
BUS = 0.3       # metal-2 bus height; levels 0.5 apart
LEVEL = 0.5
TRUNK = 0.34    # metal-3 trunk width
RING = 0.41     # guard-ring tap width


def snap(value):
    return round(value / 0.005) * 0.005


# netlists

def _params(words):
    return {k.lower(): float(v) for k, v in (w.split("=") for w in words if "=" in w)}


def read_devices(path):
    """{name: (nets, model, {w, l})} of every kit device in the file's subcircuit."""
    found = {}
    for line in Path(path).read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model:
            at = words.index(model)
            found[words[0]] = (words[1:at], model.split("__")[1], _params(words[at + 1:]))
    return found


DEV = read_devices(ROOT / "cells" / "comparator.spice")
TRIM = read_devices(ROOT / "cells" / "trim_array.spice")


def size(name):
    _, model, p = DEV[name]
    return model, p["w"], p["l"]


def fingers(w, wmax):
    """(count, finger width) for a device of width w drawn with fingers of at most wmax."""
    n = max(1, math.ceil(w / wmax - 1e-9))
    return n, w / n


# drawing

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("comparator")
        self.shapes = []                  # (layer, net, box) of every routing shape, for the short check
        self.bus = defaultdict(list)      # (net, y) -> x positions that the bus must reach
        self.lands = defaultdict(list)    # net -> metal-1 boxes that a trunk may drop a via stack onto
        self.trunks = defaultdict(list)   # net -> x columns
        self.reach = defaultdict(list)    # net -> heights that its trunks must reach beyond its buses
        self.spans = {}                   # (net, x) -> (y0, y1) of each trunk drawn
        self.implant = defaultdict(list)  # nsdm/psdm/lvtn/npc boxes, closed before writing

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = tuple(map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        if layer in ("nsdm", "psdm", "lvtn", "npc"):
            self.implant[layer].append(box)
            return box
        self.cell.add(gdstk.rectangle(box[:2], box[2:], *LAYER[layer]))
        if layer in SPACE or layer in ("poly", "diff", "tap"):
            self.shapes.append((layer, net, box))
        return box

    def cut(self, layer, cx, cy, size):
        h = size / 2
        self.cell.add(gdstk.rectangle((snap(cx - h), snap(cy - h)), (snap(cx + h), snap(cy + h)), *LAYER[layer]))

    def cuts(self, layer, size, space, cx, y0, y1):
        """A column of cuts centred on cx, as many as fit between y0 and y1."""
        n = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
        start = (y0 + y1) / 2 - (n * size + (n - 1) * space) / 2
        for k in range(n):
            self.cut(layer, cx, start + size / 2 + k * (size + space), size)
        return start, start + n * size + (n - 1) * space

    def row_cuts(self, layer, size, space, x0, x1, cy):
        n = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
        start = (x0 + x1) / 2 - (n * size + (n - 1) * space) / 2
        for k in range(n):
            self.cut(layer, start + size / 2 + k * (size + space), cy, size)
        return start, start + n * size + (n - 1) * space

    def via1(self, net, x, y):
        """Via from a metal-1 strip onto the bus of net at height y."""
        self.cut("via1", x, y, 0.15)
        self.bus[(net, snap(y))].append(x)

    def stack(self, net, x, y):
        """metal 1 to metal 3 at (x, y): via1, a metal-2 pad and via2."""
        self.cut("via1", x, y, 0.15)
        self.rect("m2", x - 0.16, y - 0.19, x + 0.16, y + 0.19, net)
        self.cut("via2", x, y, 0.2)
        return y

    # devices

    def mos(self, kind, x0, y0, w, l, gates, strips, bus, gbus, up=True, sd=SD, stub=0):
        """Fingers from x0 with diff from y0 to y0 + w. gates: a net per finger ("tie" ties an end finger
        to its outer strip); strips: a net per strip. bus and gbus: net -> y of its metal-2 bus, which a
        strip's metal 1 or a gate's stub reaches. up: the gate bar is above the diff. Returns the gate pads."""
        tied = [(strips[0] if k == 0 else strips[-1]) if g == "tie" else g for k, g in enumerate(gates)]
        nf = len(gates)
        assert len(strips) == nf + 1
        pitch = sd + l
        x1 = x0 + (nf + 1) * sd + nf * l
        self.rect("diff", x0, y0, x1, y0 + w)
        self.rect("psdm" if kind[0] == "p" else "nsdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
        if kind.endswith("lvt"):
            self.rect("lvtn", x0 - 0.25, y0 - 0.25, x1 + 0.25, y0 + w + 0.25)
        # strips
        n_licon = max(1, int((w - 0.12 + 0.17 + 1e-9) // 0.34))
        for k, net in enumerate(strips):
            cx = x0 + k * pitch + sd / 2
            lo, hi = self.cuts("licon", 0.17, 0.17, cx, y0 + w / 2 - (n_licon * 0.34 - 0.17) / 2,
                               y0 + w / 2 + (n_licon * 0.34 - 0.17) / 2)
            self.rect("li", cx - 0.085, lo - 0.085, cx + 0.085, hi + 0.085, net)
            if net in bus:
                # metal 1 only where the strip meets its bus: li carries the strip, and neighbouring
                # strips of other nets see no metal 1 beside them
                by = bus[net]
                near = min(max(by, lo + 0.3), hi - 0.3) if hi - lo > 0.6 else (lo + hi) / 2
                mlo, mhi = self.cuts("mcon", 0.17, 0.19, cx, max(lo, near - 0.3), min(hi, near + 0.3))
                self.rect("m1", cx - 0.13, min(mlo - 0.06, by - 0.16), cx + 0.13, max(mhi + 0.06, by + 0.16), net)
                self.via1(net, cx, by)
            else:
                mlo, mhi = self.cuts("mcon", 0.17, 0.19, cx, lo, hi)
                self.rect("m1", cx - 0.13, mlo - 0.06, cx + 0.13, mhi + 0.06, net)
        # gates, joined into one bar per run of fingers on one net
        gy0 = y0 + w + 0.22 if up else y0 - 0.22 - 0.33
        gy1 = gy0 + 0.33
        for k in range(nf):
            gx = x0 + sd + k * pitch
            if up:
                self.rect("poly", gx, y0 - 0.13, gx + l, gy0, tied[k])
            else:
                self.rect("poly", gx, gy1, gx + l, y0 + w + 0.13, tied[k])
        pads = []
        k = 0
        while k < nf:
            j = k
            while j + 1 < nf and gates[j + 1] == gates[k] and gates[k] != "tie":
                j += 1
            bx0, bx1 = x0 + sd + k * pitch, x0 + sd + j * pitch + l
            cx = (bx0 + bx1) / 2
            if bx1 - bx0 < 0.27:
                bx0, bx1 = cx - 0.135, cx + 0.135
            net = tied[k]
            self.rect("poly", bx0, gy0, bx1, gy1, net)
            cy = (gy0 + gy1) / 2
            lo, hi = self.row_cuts("licon", 0.17, 0.17, bx0 + 0.05, bx1 - 0.05, cy)
            self.rect("npc", lo - 0.1, cy - 0.185, hi + 0.1, cy + 0.185)
            self.rect("li", lo, cy - 0.165, hi, cy + 0.165, net)
            if gates[k] == "tie":
                # li from the pad to the outer strip's li
                sx = x0 + sd / 2 if k == 0 else x1 - sd / 2
                ly = y0 + w if up else y0
                self.rect("li", min(sx - 0.085, lo), cy - 0.165, max(sx + 0.085, hi), cy + 0.165, net)
                self.rect("li", sx - 0.085, min(ly - 0.3, cy), sx + 0.085, max(ly + 0.3, cy), net)
            else:
                mlo, mhi = self.row_cuts("mcon", 0.17, 0.19, lo, hi, cy)
                self.rect("m1", min(mlo - 0.06, cx - 0.13), cy - 0.145, max(mhi + 0.06, cx + 0.13), cy + 0.145, net)
                if net in gbus:
                    by = gbus[net]
                    # stub: 0 at the pad's centre, 1 at its end away from the axis, -1 at the end towards it
                    outward = cx > 0
                    if stub == 0 or bx0 < 0 < bx1:
                        sx = cx
                    elif (stub > 0) == outward:
                        sx = bx1 - 0.13
                    else:
                        sx = bx0 + 0.13
                    self.rect("m1", sx - 0.13, min(cy, by - 0.16), sx + 0.13, max(cy, by + 0.16), net)
                    self.via1(net, sx, by)
                pads.append((net, cx, cy))
            k = j + 1
        return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + w, "gy0": gy0, "gy1": gy1, "pads": pads,
                "strip": [x0 + k * pitch + sd / 2 for k in range(nf + 1)]}

    def ring(self, net, x0, y0, x1, y1, kind):
        """Guard ring of tap from (x0, y0) to (x1, y1) outer: p+ on the substrate or n+ in a well."""
        r = RING
        sides = [(x0, y0, x1, y0 + r), (x0, y1 - r, x1, y1), (x0, y0, x0 + r, y1), (x1 - r, y0, x1, y1)]
        for bx0, by0, bx1, by1 in sides:
            self.rect("tap", bx0, by0, bx1, by1, net)
        for bx0, by0, bx1, by1 in sides:
            grow = 0.13
            self.rect("psdm" if kind == "p" else "nsdm", bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
        m = r / 2
        for horizontal, (bx0, by0, bx1, by1) in zip((1, 1, 0, 0), sides):
            if horizontal:
                cy = (by0 + by1) / 2
                self.row_cuts("licon", 0.17, 0.33, bx0 + 0.5, bx1 - 0.5, cy)
                self.row_cuts("mcon", 0.17, 0.33, bx0 + 0.5, bx1 - 0.5, cy)
                self.rect("li", bx0 + 0.04, cy - 0.165, bx1 - 0.04, cy + 0.165, net)
                box = self.rect("m1", bx0 + 0.04, cy - 0.165, bx1 - 0.04, cy + 0.165, net)
                self.lands[net].append(box)
            else:
                cx = (bx0 + bx1) / 2
                self.cuts("licon", 0.17, 0.33, cx, by0 + 0.5, by1 - 0.5)
                self.cuts("mcon", 0.17, 0.33, cx, by0 + 0.5, by1 - 0.5)
                self.rect("li", cx - 0.165, by0 + 0.04, cx + 0.165, by1 - 0.04, net)
                self.rect("m1", cx - 0.165, by0 + 0.04, cx + 0.165, by1 - 0.04, net)

    def tap(self, net, cx, y0, length, kind):
        """A short horizontal strip of tap centred on cx, from y0 up: a well's or the substrate's contact
        where a guard ring's diffusion would load a signal node."""
        x0, x1 = cx - length / 2, cx + length / 2
        self.rect("tap", x0, y0, x1, y0 + RING, net)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + RING + 0.13)
        cy = y0 + RING / 2
        self.row_cuts("licon", 0.17, 0.33, x0 + 0.2, x1 - 0.2, cy)
        self.row_cuts("mcon", 0.17, 0.33, x0 + 0.2, x1 - 0.2, cy)
        self.rect("li", x0 + 0.04, cy - 0.165, x1 - 0.04, cy + 0.165, net)
        self.lands[net].append(self.rect("m1", x0 + 0.04, cy - 0.165, x1 - 0.04, cy + 0.165, net))

    def well(self, x0, y0, x1, y1):
        self.rect("nwell", x0, y0, x1, y1)

    # routing

    def trunk(self, net, x, window=(-1e9, 1e9)):
        """A metal-3 trunk at x over the buses and lands of net between the heights in window."""
        self.trunks[net].append((x, window))

    def finish(self):
        """Buses that reach their trunks, and trunks over every bus and land of their net."""
        for (net, y), xs in self.bus.items():
            # A bus reaches the nearest trunks of its net on its own side of the axis, unless it covers one.
            columns = [x for x, (lo, hi) in self.trunks.get(net, []) if lo <= y <= hi]
            lo, hi = min(xs), max(xs)
            if any(lo - 0.01 <= x <= hi + 0.01 for x in columns):
                continue
            if (hi < -0.01 or lo > 0.01) and any((x < 0) == (hi < 0) for x in columns):
                columns = [x for x in columns if (x < 0) == (hi < 0)]
            xs.extend([max(x for x in columns if x < lo)] if any(x < lo for x in columns) else [])
            xs.extend([min(x for x in columns if x > hi)] if any(x > hi for x in columns) else [])
        for (net, y), xs in sorted(self.bus.items()):
            self.rect("m2", min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2, net)
        for net, columns in self.trunks.items():
            for x, (wlo, whi) in columns:
                ys = [y for (bnet, y) in self.bus if bnet == net and wlo <= y <= whi
                      and min(self.bus[(bnet, y)]) - 0.01 <= x <= max(self.bus[(bnet, y)]) + 0.01]
                for y in ys:
                    self.cut("via2", x, y, 0.2)
                for bx0, by0, bx1, by1 in self.lands[net]:
                    if bx0 + 0.2 <= x <= bx1 - 0.2 and wlo <= by0 <= whi:
                        ys.append(self.stack(net, x, (by0 + by1) / 2))
                if not ys:
                    raise SystemExit(f"trunk {net} at {x} reaches nothing")
                ys += [y for y in self.reach[net] if wlo <= y <= whi]
                lo, hi = min(ys) - 0.2, max(ys) + 0.2
                if hi - lo < 0.8:
                    lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
                self.rect("m3", x - TRUNK / 2, lo, x + TRUNK / 2, hi, net)
                self.spans[(net, x)] = (lo, hi)

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LAYER[layer][1]))

    def check(self):
        """Shapes of different nets that touch or come too close on one layer."""
        problems = []
        for layer, space in {**SPACE, "poly": 0.21, "diff": 0.27, "tap": 0.0}.items():
            boxes = [(net, box) for lay, net, box in self.shapes if lay == layer and net]
            grid = defaultdict(list)
            for i, (net, (x0, y0, x1, y1)) in enumerate(boxes):
                for gx in range(int(x0 // 5), int(x1 // 5) + 1):
                    for gy in range(int(y0 // 5), int(y1 // 5) + 1):
                        grid[(gx, gy)].append(i)
            seen = set()
            for members in grid.values():
                for a in members:
                    for b in members:
                        if a < b and (a, b) not in seen:
                            seen.add((a, b))
                            (na, ba), (nb, bb) = boxes[a], boxes[b]
                            if na == nb:
                                continue
                            dx = max(ba[0] - bb[2], bb[0] - ba[2], 0)
                            dy = max(ba[1] - bb[3], bb[1] - ba[3], 0)
                            if math.hypot(dx, dy) < space - 1e-6 or (dx == 0 and dy == 0):
                                problems.append(f"{layer}: {na} {ba} and {nb} {bb}")
        return problems

    def write(self, path):
        for layer, boxes in self.implant.items():
            space = {"npc": 0.27}.get(layer, 0.38)
            shapes = [gdstk.rectangle(b[:2], b[2:]) for b in boxes]
            merged = gdstk.offset(shapes, space / 2, join="miter", use_union=True)
            merged = gdstk.offset(merged, -space / 2, join="miter", use_union=True)
            for poly in merged:
                poly.layer, poly.datatype = LAYER[layer]
                self.cell.add(poly)
        lib = gdstk.Library(unit=1e-6, precision=5e-9)
        lib.add(self.cell.flatten())
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(path)


# the block: rows from the bottom up, each region in its own guard ring spanning the block's width

GAP = 2.0       # between the outer edges of two regions' rings (wells 1.27 apart)
INSET = 0.45    # ring's inner edge to the nearest diffusion or strip


def width(nf, l, sd=SD):
    return (nf + 1) * sd + nf * l


def strips_of(nets, nf, first="d"):
    """Alternating drain and source strips of a device with nf fingers, starting with first."""
    d, _, s, _ = nets
    a, b = (d, s) if first == "d" else (s, d)
    return [a if k % 2 == 0 else b for k in range(nf + 1)]


def levels(y, nets, step=LEVEL):
    """Bus heights for nets, one level each, from y by step (negative: downwards)."""
    return {net: y + k * step for k, net in enumerate(nets)}


def device(d, name, x0, y0, wmax, bus, gbus, up=True, first="d", flip=False, part=1):
    """A device of the comparator's netlist, or one of part equal parallel pieces of it."""
    nets, model, p = DEV[name]
    nf, wf = fingers(p["w"] / part, wmax)
    strips = strips_of(nets, nf, first)
    if flip:
        strips = strips[::-1]
    kind = ("p" if model.startswith("pfet") else "n") + ("lvt" if "lvt" in model else "")
    return d.mos(kind, x0, y0, wf, p["l"], [nets[1]] * nf, strips, bus, gbus, up)


def device_width(name, wmax):
    _, _, p = DEV[name]
    return width(fingers(p["w"], wmax)[0], p["l"])


class Block:
    def __init__(self, half):
        self.d = Drawing()
        self.half = half
        e0, e1, e2 = half - 0.3, half - 1.0, half - 1.7
        self.edge = {"vss": [-e0, e0], "vdda": [-e1, e2], "ven": [e1]}

    def ring(self, net, y0, y1, kind, well=False):
        h = self.half
        self.d.ring(net, -h, y0, h, y1, kind)
        if well:
            self.d.well(-h - 0.3, y0 - 0.3, h + 0.3, y1 + 0.3)


# core

# Trunk columns, 1.4 apart so that long parallel runs couple little
COLUMN = {"tail": [0.0], "inp": [-0.7], "inn": [0.7], "p": [-1.4], "q": [1.4], "x": [-2.8], "y": [2.8],
          "outn": [-4.2], "outp": [4.2], "clkb": [-5.6, 5.6], "clk": [-7.0, 7.0], "ts": [-8.4, 8.4],
          "vbias": [-9.8, 9.8]}


def nmos_region(b, y):
    """Latch NMOS, resets, the clock inverter's NMOS and the output inverters' NMOS, one row."""
    d = b.d
    order = [("XMONN", "d", False), ("XMRP", "d", False), ("XMRX", "d", False), ("XM5", "s", False),
             ("XMCN", "s", False), ("XM6", "s", True), ("XMRY", "d", True), ("XMRQ", "d", True), ("XMOPN", "d", True)]
    wmax = 1.0
    # pairs share a level, one on each side of the axis; x and y sit between clk and clkb alike
    y_bus = levels(y + RING + INSET + 0.2, ["clkb", "x", "p", "outn", "vss"], 2 * LEVEL)
    y_bus.update({"y": y_bus["x"], "q": y_bus["p"], "outp": y_bus["outn"]})
    above = ["clk", "x", "clkb", "y", "clk2"]
    y0 = max(y_bus.values()) + 0.6
    height = max(DEV[n][2]["w"] for n, _, _ in order if fingers(DEV[n][2]["w"], wmax)[0] == 1)
    height = max(height, wmax)
    gate = levels(y0 + height + 0.55 + 0.45, above, 2 * LEVEL)
    d.bus[("clk", snap(gate.pop("clk2")))] = list(COLUMN["clk"])
    b.nmos_bottom, b.nmos_gate = y, gate
    gap = 0.9
    widths = [device_width(n, wmax) for n, _, _ in order]
    x = -(sum(widths) + gap * (len(order) - 1)) / 2
    for (name, first, flip), w in zip(order, widths):
        _, _, p = DEV[name]
        nf, wf = fingers(p["w"], wmax)
        device(d, name, x, y0 + height - wf, wmax, y_bus, gate, up=True, first=first, flip=flip)
        x += w + gap
    top = max(gate.values()) + 2 * LEVEL + 0.3 + INSET + RING
    b.ring("vss", y, top, "p")
    return top


def pq_region(b, y):
    """The cross-coupled PMOS, each in its own well with its body on its source, and beside them in VDDA
    wells the output inverters' PMOS and the two halves of the clock inverter's PMOS, so that x, y, the
    outputs and the clock stay short."""
    d = b.d
    wmax = 2.0
    _, _, p3 = DEV["XM3"]
    nf, wf = fingers(p3["w"], wmax)
    w = width(nf, p3["l"])
    ring = w + 2 * (INSET + RING)
    centre = ring / 2 + 0.3 + 0.7        # wells 1.4 apart about the axis
    y0 = y + 0.3 + RING + INSET
    bus = {"p": y0 + wf * 0.25, "x": y0 + wf * 0.75, "q": y0 + wf * 0.25, "y": y0 + wf * 0.75}
    # Two gate levels, each holding x on one side of the axis and y on the other, mirrored: the latch's
    # gates (XM3 takes y, XM4 x) on the inner level to trunks beside them, the inverters' on the outer.
    ga, gb, gc = (y0 + wf + 0.55 + 0.45 + k * 2 * LEVEL for k in range(3))
    gate = {"clk": gc}
    top = gc + 0.3 + INSET + RING
    gates_of = {"XM3": {"y": ga}, "XM4": {"x": ga}, "XMONP": {"x": gb, "clk": gc}, "XMOPP": {"y": gb, "clk": gc},
             "XMCP": gate}
    for net, x in (("y", COLUMN["x"][0] * 0.75), ("x", COLUMN["y"][0] * 0.75)):
        d.trunk(net, x, (b.nmos_bottom, top))
        d.bus[(net, snap(b.nmos_gate[net]))].append(x)
    for name, sign, net in (("XM3", -1, "p"), ("XM4", 1, "q")):
        cx = sign * centre
        device(d, name, cx - w / 2, y0, wmax, bus, gates_of[name], up=True, first="s")
        d.tap(net, COLUMN[net][0] + sign * 0.1, y + 0.3, 0.9, "n")
        d.well(cx - ring / 2 - 0.3, y, cx + ring / 2 + 0.3, top + 0.3)
    # VDDA wells: output inverter PMOS, then half of the clock inverter's PMOS
    outer = {"vdda": y0 + 0.25, "outn": y0 + 1.0, "outp": y0 + 1.0, "clkb": y0 + 1.75}
    wo, wc = device_width("XMONP", wmax), width(fingers(DEV["XMCP"][2]["w"] / 2, wmax)[0], DEV["XMCP"][2]["l"])
    inner = centre + ring / 2 + 0.3 + 1.4 + 0.3      # ring's inner side, a well spacing past the latch's well
    span = wo + 0.9 + wc + 2 * (INSET + RING)
    for sign, inv in ((-1, "XMONP"), (1, "XMOPP")):
        # each side's vdda and clkb are buses of their own, 5 nm apart in height
        side = {k: v + (0.005 if sign > 0 and k in ("vdda", "clkb") else 0) for k, v in outer.items()}
        d.bus[("vdda", snap(side["vdda"]))] = [b.edge["vdda"][sign > 0]]
        x0 = inner + INSET + RING
        xs = [(inv, x0, wo), ("XMCP", x0 + wo + 0.9, wc)]
        for name, xd, wd in xs:
            first = ("d" if sign < 0 else "s") if name != "XMCP" else ("s" if sign < 0 else "d")
            x_left = -(xd + wd) if sign < 0 else xd
            device(d, name, x_left, y0, wmax, side, gates_of[name], up=True, first=first,
                   part=2 if name == "XMCP" else 1)
        lo, hi = sorted((sign * inner, sign * (inner + span)))
        d.ring("vdda", lo, y + 0.3, hi, top, "n")
        d.well(lo - 0.3, y, hi + 0.3, top + 0.3)
        d.trunk("vdda", lo + RING / 2 + 0.1 if sign < 0 else hi - RING / 2 - 0.1, (y, top + 0.5))
    return top + 0.3


def input_pair(b, y):
    """XM1 and XM2 as a cross-coupled quad: rows ABBA and BAAB of two-finger units, a dummy at each end."""
    d = b.d
    pa, pb = DEV["XM1"][2], DEV["XM2"][2]
    (d1, g1, s1, _), (d2, g2, s2, _) = DEV["XM1"][0], DEV["XM2"][0]
    assert s1 == s2 and pa == pb
    nf, wf = fingers(pa["w"], 5.0)
    assert nf % 4 == 0, "the quad needs a multiple of 4 fingers"
    units = nf // 2                      # two-finger units per device, half of them in each row
    y0 = y + RING + INSET + 0.3
    inside = levels(y0 + wf / 6, [s1, d1, d2], wf / 3)
    rows = []
    gate = levels(y0 + wf + 0.55 + 0.45, [g2, g1])    # row ABBA's centre (B) on the nearer level
    y1 = max(gate.values()) + 0.45 + 0.55
    for row, (ya, pattern) in enumerate(((y0, "ABBA"), (y1, "BAAB"))):
        seq = "".join(pattern[k % 4] for k in range(units))
        gates, strips = ["tie"], [s1, s1]
        for unit in seq:
            g, dn = (g1, d1) if unit == "A" else (g2, d2)
            gates += [g, g]
            strips += [dn, s1]
        gates.append("tie")
        strips.append(s1)
        x0 = -width(len(gates), pa["l"]) / 2
        # the drains' buses change places in the second row, so p and q each have a row nearer the other
        bus = {k: inside[{d1: d2, d2: d1}.get(k, k) if row else k] - y0 + ya for k in inside}
        rows.append(d.mos("plvt", x0, ya, wf, pa["l"], gates, strips, bus, gate, up=(row == 0),
                           stub=1 if row == 0 else -1))
    # The well is the tail's own node, so it is kept to the quad: its junction loads the tail.
    top = y1 + wf + INSET + RING + 0.3
    edge = -rows[0]["x0"] + INSET + RING
    d.tap(s1, COLUMN[s1][0], y + 0.3, 2.0, "n")
    d.well(-edge - 0.3, y, edge + 0.3, top + 0.3)
    return top + 0.3


def top_region(b, y):
    """Tail source and tail switch in the VDDA well."""
    d = b.d
    y0 = y + 0.3 + RING + INSET + 0.3
    _, _, pt = DEV["XMT"]
    nf, wf = fingers(pt["w"], 6.0)
    bus = {"tail": y0 + wf * 0.25, "ts": y0 + wf * 0.75}
    gate = levels(y0 + wf + 0.55 + 0.45, ["vbias", "clkb"])
    device(d, "XMT", -width(nf, pt["l"]) / 2, y0, 6.0, bus, gate, up=True, first="s")
    # the switch above, gate down
    wmax = 2.0
    y1 = max(gate.values()) + 0.45 + 0.55
    above = levels(y1 + wmax + 0.6, ["vdda", "ts"])
    ws = device_width("XMS", wmax)
    device(d, "XMS", -ws / 2, y1, wmax, above, gate, up=False, first="s")
    top = max(above.values()) + 0.3 + INSET + RING + 0.3
    b.ring("vdda", y + 0.3, top, "n", well=True)
    return top + 0.3


# trim arrays: rows p, q, q, p of unit gate capacitors, every group's units mirrored about the axis

def trim_groups():
    """{array node: [en net of each group]} from the comparator, and [units of each group] from trim_array."""
    arrays = {}
    for line in (ROOT / "cells" / "comparator.spice").read_text().splitlines():
        words = line.split()
        if words and words[-1] == "trim_array":
            arrays[words[1]] = words[2:-2]
    counts = defaultdict(int)
    for nets, model, p in TRIM.values():
        counts[int(nets[1][2:])] += 1
        unit = (model, p["w"], p["l"])
    return arrays, [counts[k] for k in sorted(counts)], unit


def trim_halves(groups, rows=2):
    """Group numbers of each half-row, from the axis outwards, and the odd group that sits on the axis.
    Half of every group's units go into the half-rows, spread in proportion over the slots."""
    half = [c // 2 for c in groups]
    odd = [k for k, c in enumerate(groups) if c % 2]
    assert len(odd) <= 1 and all(c % 4 in (0, 1) or c == 2 for c in groups), "groups must split evenly"
    slots = sum(half)
    given, out = [0] * len(groups), [[] for _ in range(rows)]
    for i in range(slots):
        k = max(range(len(groups)), key=lambda g: (half[g] * (i + 1) / slots - given[g], half[g]))
        given[k] += 1
        out[i % rows].append(k)
    return out, odd


def trim_region(b, y):
    """Rows A and B in turn: in A the p array's units fill the left half-row and the q array's the right,
    in B the other way round, on the same groups, so both arrays have every group centred on the axis and
    see the same surroundings. The odd unit of each array sits on the axis, p's in A0 and q's in B0."""
    d = b.d
    arrays, groups, (model, w, l) = trim_groups()
    halves, odd = trim_halves(groups)
    sd, gap = 0.35, 1.0
    wc = width(1, l, sd)
    yr = y + RING + INSET + 0.5
    for r, half in enumerate(halves):
        for left, right in (("p", "q"), ("q", "p")):
            y0 = yr + 0.5
            gate = levels(y0 + w + 0.55 + 0.45, range(len(groups)))
            islands = [(left, half[::-1], -wc / 2 - gap - width(len(half), l, sd)),
                       (right, half, wc / 2 + gap)]
            if r == 0 and odd:
                islands.append((left, odd, -wc / 2))
            for node, units, x0 in islands:
                ens = arrays[node]
                gates = [ens[k] for k in units]
                d.mos("n", x0, y0, w, l, gates, [node] * (len(gates) + 1), {node: yr},
                      {ens[k]: v for k, v in gate.items()}, up=True, sd=sd)
            yr = max(gate.values()) + 0.5
    top = yr + INSET + RING
    b.ring("vss", y, top, "p")
    # the half-rows of one array on the two sides meet over a level of their own above the ring
    for k, net in enumerate(("p", "q")):
        d.trunk(net, -COLUMN[net][0] * 3, (y, top + 1.5))
        d.bus[(net, snap(top + 0.5 + k * 1.0))] = [COLUMN[net][0], -COLUMN[net][0] * 3]
    return top


# enable drivers: two inverters each, P row in the rail's well above the N row; the p array's
# drivers on the left mirror the q array's on the right

WMAXD = 3.36


def drivers():
    """[(p array's driver, q array's driver)] from the axis outwards, each {a, b, c, d: device}."""
    found = {}
    for name, (nets, model, p) in DEV.items():
        m = re.fullmatch(r"XI([a-z])(\d+)([abcd])", name)
        if m:
            found.setdefault((m[1], int(m[2])), {})[m[3]] = name
    return [(found[("p", k)], found[("q", k)]) for k in sorted({k for _, k in found})]


def driver_width(parts):
    nfa = fingers(max(DEV[parts["a"]][2]["w"], DEV[parts["b"]][2]["w"]), WMAXD)[0]
    nfc = fingers(max(DEV[parts["c"]][2]["w"], DEV[parts["d"]][2]["w"]), WMAXD)[0]
    l = DEV[parts["a"]][2]["l"]
    return max(width(nfa, l) + 0.6 + width(nfc, l), 2.1), nfa, nfc


def driver_span():
    return 2 * sum(driver_width(q)[0] + 0.7 for _, q in drivers()) + 8.4


def driver_regions(b, y):
    """N row in a substrate ring, then the P row in the rail's well; trunks join them and reach the trim rows."""
    d = b.d
    rail = DEV[drivers()[0][1]["a"]][0][2]
    hmax = WMAXD
    # N region: levels below for vss, en_b and en; the row; gate levels above for the input and en_b
    yb = levels(y + RING + INSET + 0.2, ["en", "en_b", "vss"])
    yn = max(yb.values()) + 0.6          # diff bottom of the tallest
    yg = levels(yn + hmax + 0.55 + 0.45, ["in", "en_b"])
    ntop = max(yg.values()) + 0.3 + INSET + RING
    b.ring("vss", y, ntop, "p")
    # P region
    py = ntop + GAP
    pg = levels(py + 0.3 + RING + INSET + 0.2, ["en_b", "in"])
    yp = max(pg.values()) + 0.45 + 0.55
    pa = levels(yp + hmax + 0.6, [rail, "en_b", "en"])
    ptop = max(pa.values()) + 0.3 + INSET + RING
    b.ring(rail, py + 0.3, ptop, "n", well=True)
    x, crossing = 4.55, []              # the p and q trunks of the trim rows stand within 4.2 of the axis
    for pair in drivers():
        wd, nfa, nfc = driver_width(pair[1])
        xa, xc = x, x + width(nfa, DEV[pair[1]["a"]][2]["l"]) + 0.6
        cols = [x + 0.35 + 0.7 * k for k in range(3)]
        # the output's trunk goes up through the trim rows, clear of the p and q trunks
        cen, rest = cols[-1], cols[:-1]
        for sign, parts in ((-1, pair[0]), (1, pair[1])):
            en_b, inp = DEV[parts["a"]][0][:2]
            en = DEV[parts["c"]][0][0]
            name = {"en": en, "en_b": en_b, "in": inp, "vss": "vss", rail: rail}
            for key, x0 in (("a", xa), ("b", xa), ("c", xc), ("d", xc)):
                nets, model, p = DEV[parts[key]]
                nf = nfa if key in "ab" else nfc
                wf = p["w"] / nf
                strips = strips_of(nets, nf, "d")
                if sign < 0:
                    x0, strips = -(x0 + width(nf, p["l"])), strips[::-1]
                if model.startswith("pfet"):
                    d.mos("p", x0, yp, wf, p["l"], [nets[1]] * nf, strips, {name[k]: v for k, v in pa.items()},
                          {name[k]: v for k, v in pg.items()}, up=False)
                else:
                    d.mos("n", x0, yn + hmax - wf, wf, p["l"], [nets[1]] * nf, strips,
                          {name[k]: v for k, v in yb.items()}, {name[k]: v for k, v in yg.items()}, up=True)
            d.trunk(en, sign * cen)
            d.trunk(en_b, sign * rest[0], (0, ptop))
            d.trunk(inp, sign * rest[1], (0, ptop))
            d.reach[inp].append(0.0)
            crossing.append((en, sign * cen, -sign * rest[0]))
        x += wd + 0.7
    # each enable also reaches the half-rows on the other side, over a level of its own
    yc = ptop + 0.6
    for k, (en, here, there) in enumerate(crossing):
        d.bus[(en, snap(yc + k * LEVEL))] = [here, there]
        d.trunk(en, there, (yc - 0.1, 1e9))
    return yc + len(crossing) * LEVEL + 0.1, []


# enable rail generator: XMEN, XMEL, XMED0, XMED1 and XCEN

def generator_region(b, y):
    """The rail's source, its diode stack and its MIM, each device in its own ring; the MIM above."""
    d = b.d
    if "XMEN" not in DEV:
        return y
    below = ["ven", "vdda", "el", "ed", "vss"]
    above = ["vbias", "el", "ed"]
    yb = levels(y + 0.3 + RING + INSET + 0.2, below)
    y0 = max(yb.values()) + 0.6
    wmax = 4.0
    h = max(fingers(DEV[n][2]["w"], wmax)[1] for n in ("XMEN", "XMEL", "XMED0", "XMED1"))
    yg = levels(y0 + h + 0.55 + 0.45, above)
    top = max(yg.values()) + 0.3 + INSET + RING
    for net in ("vdda", "ven", "vss"):
        d.bus[(net, snap(yb[net]))].extend(b.edge[net])
    blocks = [("XMEN", "vdda", "n"), ("XMEL", "ven", "n"), (("XMED0", "XMED1"), "vss", "p")]
    widths = []
    for names, _, _ in blocks:
        names = names if isinstance(names, tuple) else (names,)
        widths.append(sum(device_width(n, wmax) for n in names) + 0.9 * (len(names) - 1) + 2 * (INSET + RING))
    x = -(sum(widths) + 2.0 * (len(blocks) - 1)) / 2
    for (names, net, kind), wb in zip(blocks, widths):
        names = names if isinstance(names, tuple) else (names,)
        xd = x + RING + INSET
        for n in names:
            nf, wf = fingers(DEV[n][2]["w"], wmax)
            device(d, n, xd, y0 + h - wf, wmax, yb, yg, up=True, first="d")
            xd += device_width(n, wmax) + 0.9
        d.ring(net, x, y + 0.3, x + wb, top, kind)
        taken = COLUMN["vbias"] + [c for cs in b.edge.values() for c in cs]   # the trunks that reach this high
        side = [c for c in (x + RING / 2 + 0.1 + 0.05 * k for k in range(int((wb - 0.6) / 0.05)))
                if all(abs(c - o) >= 0.7 for o in taken)]
        d.trunk(net, side[0], (y, top + 0.5))
        if kind == "n":
            d.well(x - 0.3, y, x + wb + 0.3, top + 0.3)
        x += wb + 2.0
    d.trunk("el", x - 2.0 - widths[-1] - 1.0)
    d.trunk("ed", x - 2.0 - widths[-1] + RING + INSET + device_width("XMED0", wmax) + 0.45)
    return mim(b, top + 0.3 + 1.5)


def mim(b, y):
    d = b.d
    nets, model, p = DEV["XCEN"]
    top_net, bottom_net = nets[:2]
    w, l = p["w"], p["l"]
    x0, x1, y0, y1 = -w / 2, w / 2, y + 0.3, y + 0.3 + l
    d.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER["capm"]))
    plate = d.rect("m3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3, bottom_net)
    ex = b.edge[bottom_net][0]
    d.rect("m3", ex, y0 + l / 2 - 1.0, x0, y0 + l / 2 + 1.0, bottom_net)
    d.reach[bottom_net].append(y0 + l / 2)
    d.rect("m4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, top_net)
    for cx in [x0 + 1.0 + 1.0 * k for k in range(int(w - 1.5))]:
        for cy in [y0 + 1.0 + 1.0 * k for k in range(int(l - 1.5))]:
            d.cut("via3", cx, cy, 0.2)
    tx = b.edge[top_net][0]
    ty = y1 - 2.0
    d.rect("m4", x1 - 1.0, ty - 0.5, tx + 0.2, ty + 0.5, top_net)
    d.cut("via3", tx, ty, 0.2)
    d.reach[top_net].append(ty)
    return plate[3]


def main():
    half = driver_span() / 2 + 2.5
    b = Block(half)
    y, _ = driver_regions(b, 0.0)
    y = trim_region(b, y + GAP) + GAP
    y = nmos_region(b, y) + GAP
    y = pq_region(b, y) + GAP
    y = input_pair(b, y) + GAP
    y = top_region(b, y)
    y = generator_region(b, y + GAP)
    for net, xs in COLUMN.items():
        for x in xs:
            b.d.trunk(net, x)
    for net in ("vss", "vdda", "ven"):
        for x in b.edge[net]:
            b.d.trunk(net, x)
    b.d.finish()
    ports = re.search(r"(?ms)^\.subckt comparator (.*?)$(?!\n\+)", (ROOT / "cells" / "comparator.spice").read_text().replace("\n+", " "))[1].split()
    for net in ports:
        (x, (lo, hi)) = min((x, span) for (n, x), span in b.d.spans.items() if n == net)
        b.d.label(net, "m3", x, lo + 0.3 if net.startswith("trim") else (lo + hi) / 2)
    problems = b.d.check()
    for line in problems[:40]:
        print(line)
    b.d.write(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}, {len(problems)} problems")


if __name__ == "__main__":
    main()
