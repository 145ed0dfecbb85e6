#!/usr/bin/env python3
"""The Cinsar comparator and its trim arrays, drawn in gdstk into build/gds/comparator.gds."""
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
        self.fixed = set()                # (net, y) of buses that keep their length
        self.joined = []                  # (net, y0, y1): two buses of one net drawn as one wide bus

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

    def mos(self, kind, x0, y0, w, l, gates, strips, bus, gbus, up=True, sd=SD, stub=0, pads="centre"):
        """Fingers from x0 with diff from y0 to y0 + w. gates: a net per finger ("tie" ties an end finger
        to its outer strip); strips: a net per strip. bus and gbus: net -> y of its metal-2 bus, which a
        strip's metal 1 or a gate's stub reaches. up: the gate bar is above the diff. pads "ends" or
        "outer" contacts a single gate net beyond the diff only, so strips can cross the bar in metal 1."""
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
        found = []
        if pads != "centre":
            assert len(set(tied)) == 1
            net = tied[0]
            ends = [x0 - 0.35, x1 + 0.35]
            if pads == "outer":
                ends = [ends[0]] if x0 + x1 < 0 else [ends[1]]
            bx0, bx1 = min(ends + [x0 + sd]) - 0.2, max(ends + [x1 - sd]) + 0.2
            self.rect("poly", bx0, gy0, bx1, gy1, net)
            cy = (gy0 + gy1) / 2
            for ex in ends:
                self.cut("licon", ex, cy, 0.17)
                self.rect("npc", ex - 0.185, cy - 0.185, ex + 0.185, cy + 0.185)
                self.rect("li", ex - 0.085, cy - 0.165, ex + 0.085, cy + 0.165, net)
                self.cut("mcon", ex, cy, 0.17)
                self.rect("m1", ex - 0.145, cy - 0.145, ex + 0.145, cy + 0.145, net)
                if net in gbus:
                    by = gbus[net]
                    self.rect("m1", ex - 0.13, min(cy, by - 0.16), ex + 0.13, max(cy, by + 0.16), net)
                    self.via1(net, ex, by)
                found.append((net, ex, cy))
            nf_done = nf
        else:
            nf_done = 0
        def crosses(strip):
            # a strip whose metal 1 passes the bar splits the run there
            by = bus.get(strips[strip])
            return by is not None and (by > y0 + w if up else by < y0)

        k = nf_done
        while k < nf:
            j = k
            while j + 1 < nf and gates[j + 1] == gates[k] and gates[k] != "tie" and not crosses(j + 1):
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
                found.append((net, cx, cy))
            k = j + 1
        return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + w, "gy0": gy0, "gy1": gy1, "pads": found,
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
            if (net, y) in self.fixed:
                continue
            # A bus reaches the nearest trunks of its net on its own side of the axis, unless it covers one.
            columns = [x for x, (lo, hi) in self.trunks.get(net, []) if lo <= y <= hi]
            lo, hi = min(xs), max(xs)
            if any(lo - 0.01 <= x <= hi + 0.01 for x in columns):
                continue
            if (hi < -0.01 or lo > 0.01) and any((x < 0) == (hi < 0) for x in columns):
                columns = [x for x in columns if (x < 0) == (hi < 0)]
            xs.extend([max(x for x in columns if x < lo)] if any(x < lo for x in columns) else [])
            xs.extend([min(x for x in columns if x > hi)] if any(x > hi for x in columns) else [])
        for net, y0, y1 in self.joined:
            xs = self.bus[(net, snap(y0))] + self.bus[(net, snap(y1))]
            self.bus[(net, snap(y0))] = self.bus[(net, snap(y1))] = xs
        for (net, y), xs in sorted(self.bus.items()):
            self.rect("m2", min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2, net)
        for net, y0, y1 in self.joined:
            xs = self.bus[(net, snap(y0))]
            self.rect("m2", min(xs) - 0.2, y0, max(xs) + 0.2, y1, net)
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


# the block, from the bottom up

GAP = 2.0       # between the outer edges of two regions' rings (wells 1.27 apart)
INSET = 0.45    # ring's inner edge to the nearest diffusion or strip
WELL = 0.2      # n-well past the diffusion and taps it holds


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


def kind_of(model):
    return ("p" if model.startswith("pfet") else "n") + ("lvt" if "lvt" in model else "")


def device_width(name, wmax):
    _, _, p = DEV[name]
    return width(fingers(p["w"], wmax)[0], p["l"])


def pair(d, left, right, x0, y0, wmax, bus, gbus, up=True, first="d", align="bottom", pads="centre"):
    """Two devices that mirror each other: left drawn from x0 (< 0), right as its image about the axis.
    gbus: (left's, right's) gate levels. align: the edge of the diff kept at y0 when a finger is shorter
    than wmax."""
    found = []
    for sign, name in ((-1, left), (1, right)):
        nets, model, p = DEV[name]
        nf, wf = fingers(p["w"], wmax)
        strips = strips_of(nets, nf, first)
        xs = x0
        if sign > 0:
            strips = strips[::-1]
            xs = -(x0 + width(nf, p["l"]))
        yb = y0 if align == "bottom" else y0 + wmax - wf
        found.append(d.mos(kind_of(model), xs, yb, wf, p["l"], [nets[1]] * nf, strips, bus,
                           gbus[sign > 0], up, pads=pads))
    return found


def twist(d, over, under, low, high, e=0.5):
    """Two nets change levels at the axis: on the left over is on low and under on high, on the right
    the other way round. over crosses in metal 3."""
    low, high = snap(low), snap(high)
    d.bus[(over, low)].append(-e)
    d.bus[(over, high)].append(e)
    d.bus[(under, high)].append(-0.05)
    d.bus[(under, low)].append(0.05)
    d.fixed.update({(over, low), (over, high), (under, low), (under, high)})
    d.rect("m2", -0.15, low - BUS / 2, 0.15, high + BUS / 2, under)
    d.cut("via2", -e, low, 0.2)
    d.cut("via2", e, high, 0.2)
    d.rect("m3", -e - 0.17, low - 0.17, e + 0.17, low + 0.17, over)
    d.rect("m3", e - 0.17, low - 0.17, e + 0.17, high + 0.17, over)


def n_tap(d, net, x0, y0, x1, y1):
    """n+ tap in a well, with li only; the caller joins the li to a strip of its net."""
    d.rect("tap", x0, y0, x1, y1, net)
    d.rect("nsdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    if x1 - x0 >= y1 - y0:
        cy = (y0 + y1) / 2
        lo, hi = d.row_cuts("licon", 0.17, 0.17, x0 + 0.12, x1 - 0.12, cy)
        d.rect("li", min(lo - 0.08, x0), cy - 0.085, max(hi + 0.08, x1), cy + 0.085, net)
    else:
        cx = (x0 + x1) / 2
        lo, hi = d.cuts("licon", 0.17, 0.17, cx, y0 + 0.12, y1 - 0.12)
        d.rect("li", cx - 0.085, min(lo - 0.08, y0), cx + 0.085, max(hi + 0.08, y1), net)


class Block:
    def __init__(self, half):
        self.d = Drawing()
        self.half = half
        e0, e1 = half - 0.3, half - 1.0
        self.edge = {"vss": [-e0, e0], "vdda": [-e1, e1]}
        self.ports = {}

    def ring(self, net, y0, y1, kind, well=False):
        h = self.half
        self.d.ring(net, -h, y0, h, y1, kind)
        if well:
            self.d.well(-h - 0.3, y0 - 0.3, h + 0.3, y1 + 0.3)


# enable drivers: two inverters each, the P row in a well on the drivers' supply above the N row;
# the p array's drivers on the left mirror the q array's on the right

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
    """N row in a substrate ring, then the P row in a well on the drivers' supply; each enable's trunk
    goes on up to the trim rows on its own side."""
    d = b.d
    rail = DEV[drivers()[0][1]["a"]][0][2]
    hmax = WMAXD
    yb = levels(y + RING + INSET + 0.2, ["en", "en_b", "vss"])
    yn = max(yb.values()) + 0.6
    yg = levels(yn + hmax + 0.55 + 0.45, ["in", "en_b"])
    ntop = max(yg.values()) + 0.3 + INSET + RING
    b.ring("vss", y, ntop, "p")
    py = ntop + GAP
    pg = levels(py + 0.3 + RING + INSET + 0.2, ["en_b", "in"])
    yp = max(pg.values()) + 0.45 + 0.55
    pa = levels(yp + hmax + 0.6, [rail, "en_b", "en"])
    ptop = max(pa.values()) + 0.3 + INSET + RING
    b.ring(rail, py + 0.3, ptop, "n", well=True)
    x = 4.55
    for both in drivers():
        wd, nfa, nfc = driver_width(both[1])
        xa, xc = x, x + width(nfa, DEV[both[1]["a"]][2]["l"]) + 0.6
        cols = [x + 0.35 + 0.7 * k for k in range(3)]
        for sign, parts in ((-1, both[0]), (1, both[1])):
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
            d.trunk(en, sign * cols[2])
            d.trunk(en_b, sign * cols[0], (0, ptop))
            d.trunk(inp, sign * cols[1], (0, ptop))
            d.reach[inp].append(0.0)
            b.ports[inp] = ("m3", sign * cols[1], 0.3)
        x += wd + 0.7
    if rail != "vdda":
        # the drivers' own supply comes in on trunks of its own inside the VDDA trunks
        for sign in (-1, 1):
            d.trunk(rail, sign * (b.half - 1.7), (py, ptop))
    return ptop


# trim arrays: the p array left of the axis, the q array its mirror image on the right

def trim_groups():
    """{array node: [en net of each group]} from the comparator, [units of each group] and the unit."""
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


def trim_slots(groups, rows=3):
    """Group of every slot of a rows x cols array. Slots pair up through the array's centre, so every
    group has its centroid there, and the single unit of the odd group takes the centre slot."""
    total = sum(groups)
    cols = total // rows
    odd = [k for k, c in enumerate(groups) if c % 2]
    assert rows * cols == total and rows % 2 and cols % 2 and len(odd) == 1 and groups[odd[0]] == 1
    centre = (rows // 2, cols // 2)
    pairs = [(r, c) for r in range(rows) for c in range(cols) if (r, c) < (rows - 1 - r, cols - 1 - c)]
    half = [c // 2 for c in groups]
    given = [0] * len(groups)
    slot = {centre: odd[0]}
    for i, (r, c) in enumerate(pairs):
        k = max(range(len(groups)), key=lambda g: (half[g] * (i + 1) / len(pairs) - given[g], half[g]))
        given[k] += 1
        slot[(r, c)] = slot[(rows - 1 - r, cols - 1 - c)] = k
    return slot, rows, cols


TRIM_SD = 0.29
TRIM_INNER = 1.0    # the arrays' inner edges from the axis


def trim_region(b, y):
    """Three rows of unit gate capacitors in each array, a p bus under each row and the levels of the
    groups in that row above it."""
    d = b.d
    arrays, groups, (model, w, l) = trim_groups()
    slot, rows, cols = trim_slots(groups)
    # below L = 0.19 the gate pads, 0.27 wide and 0.21 apart, set the pitch rather than the strips
    sd = max(TRIM_SD, 0.48 - l)
    span = width(cols, l, sd)
    yr = y
    for r in range(rows):
        y0 = yr + 0.5
        present = sorted({slot[(r, c)] for c in range(cols)})
        gate = levels(y0 + w + 0.55 + 0.45, present)
        for sign, node in ((-1, "p"), (1, "q")):
            ens = arrays[node]
            order = [slot[(r, c)] for c in range(cols)]
            x0 = -TRIM_INNER - span if sign < 0 else TRIM_INNER
            if sign > 0:
                order = order[::-1]
            d.mos("n", x0, y0, w, l, [ens[k] for k in order], [node] * (cols + 1), {node: yr},
                  {ens[k]: v for k, v in gate.items()}, up=True, sd=sd)
        yr = max(gate.values()) + 0.8
    return yr - 0.5


# core: corner-load quad, latch NMOS with resets and output NMOS, the gate band, latch PMOS

def quad(b, y):
    """XMLP and XMLQ as a cross-coupled quad: the lower row holds XMLP's half on the left and
    XMLQ's on the right, the upper row the other way round. Strips meet two levels between the
    rows, where p and q change sides."""
    d = b.d
    nets, model, p = DEV["XMLP"]
    gate = nets[1]
    half = p["w"] / 2
    nf, wf = fingers(half, 2.0)
    wu = width(nf, p["l"])
    inner = 0.5
    v0 = y
    y0 = v0 + 0.45 + 0.55
    low = y0 + wf + 0.6
    high = low + 2 * LEVEL
    y1 = high + 0.6
    v1 = y1 + wf + 1.0
    for row, yd, up, vb in ((0, y0, False, v0), (1, y1, True, v1)):
        for sign in (-1, 1):
            node = ("p" if sign < 0 else "q") if row == 0 else ("q" if sign < 0 else "p")
            x0 = -inner - wu if sign < 0 else inner
            level = low if row == 0 else high
            d.mos(kind_of(model), x0, yd, wf, p["l"], [gate] * nf, [node] * (nf + 1), {node: level},
                  {gate: vb}, up=up)
    twist(d, "p", "q", low, high)
    for sign in (-1, 1):
        d.tap("vss", sign * (inner + wu + 2.0), (low + high) / 2 - RING / 2, 2.0, "p")
    column = inner + wu * 0.7
    for sign in (-1, 1):
        d.trunk(gate, sign * column, (v0 - 0.1, v1 + 0.1))
    b.ports[gate] = ("m3", -column, (v0 + v1) / 2)
    return v1


X_EXTRA = 0.3


def core_region(b, y):
    """Trim rows, the quad and the latch in one substrate ring; the latch PMOS sit in wells of their
    own above the NMOS row, facing it across the gate band."""
    d = b.d
    y_trim = trim_region(b, y + RING + INSET)
    # a substrate tap across the ring under the quad, which is too far from the ring's sides
    d.tap("vss", 0.0, y_trim + 0.3, 2 * b.half - 2.0, "p")
    for sign in (-1, 1):
        d.rect("m1", sign * (b.half - 1.1), y_trim + 0.3 + 0.04, sign * (b.half - 0.1), y_trim + 0.3 + RING - 0.04, "vss")
    top_quad = quad(b, y_trim + 0.3 + RING + 0.6)

    # latch NMOS row: strips down to four levels, gates up into the band
    below = levels(top_quad + LEVEL, ["p", "vss", "outn", "x"])
    below.update({"q": below["p"], "outp": below["outn"], "y": below["x"]})
    wn = 1.0
    yn0 = below["x"] + 0.6
    yn1 = yn0 + wn
    g_clk = yn1 + 0.55 + 0.45
    g_latch = g_clk + LEVEL
    g_out = g_latch + LEVEL
    # each side's clkb is a bus of its own, 5 nm apart in height, so none of it passes the axis
    gates_n = ({"clkb": g_clk, "y": g_latch, "x": g_out}, {"clkb": snap(g_clk + 0.005), "x": g_latch, "y": g_out})

    # latch PMOS row, gates down into the band, strips up
    wp = 2.0
    yp0 = g_out + 1.0
    above = levels(yp0 + wp + 0.35 + RING + 0.45, ["x", "p", "outn", "vdda"])
    above.update({"y": above["x"], "q": above["p"], "outp": above["outn"]})
    gates_p = ({"y": g_latch, "x": g_out}, {"x": g_latch, "y": g_out})

    # XM3 beside the axis, XM5 under it
    w3 = device_width("XM3", wp)
    x3 = -(1.27 / 2 + WELL + w3)
    m3, _ = pair(d, "XM3", "XM4", x3, yp0, wp, above, gates_p, up=False, first="s")
    w5 = device_width("XM5", wn)
    centre = x3 + w3 / 2
    pair(d, "XM5", "XM6", centre - w5 / 2, yn0, wn, below, gates_n, up=True, first="s", align="top")
    x_column = min(m3["strip"], key=lambda s: abs(s - centre))
    p_column = m3["strip"][0]

    # resets and the output NMOS outwards
    x = centre - w5 / 2
    placed = {}
    for left, right, first in (("XMRX", "XMRY", "s"), ("XMRP", "XMRQ", "s"), ("XMONN", "XMOPN", "d")):
        x -= 0.45 + device_width(left, wn)
        placed[left] = pair(d, left, right, x, yn0, wn, below, gates_n, up=True, first=first, align="top")[0]
    out = placed["XMONN"]

    # output PMOS over the output NMOS, in a VDDA well of their own
    wo = device_width("XMONP", wp)
    xo = min(out["x0"], x3 - WELL - 1.27 - WELL - wo)
    mo, _ = pair(d, "XMONP", "XMOPP", xo, yp0, wp, above, gates_p, up=False, first="d")

    # taps above each PMOS, joined in li to its source strips
    for m, net in ((m3, "p"), (mo, "vdda")):
        for sign in (-1, 1):
            tx0, tx1 = (m["x0"], m["x1"]) if sign < 0 else (-m["x1"], -m["x0"])
            ty0 = yp0 + wp + 0.35
            node = net if sign < 0 or net == "vdda" else "q"
            n_tap(d, node, tx0, ty0, tx1, ty0 + RING)
            strips = m["strip"] if sign < 0 else [-s for s in m["strip"]]
            nets = DEV["XM3" if m is m3 else "XMONP"][0]
            for k, sx in enumerate(strips):
                left_net = strips_of(nets, len(m["strip"]) - 1, "s" if m is m3 else "d")[k]
                if left_net == net:
                    d.rect("li", sx - 0.085, yp0 + wp - 0.3, sx + 0.085, ty0 + RING / 2 + 0.085, node)
            d.well(tx0 - WELL, yp0 - WELL, tx1 + WELL, ty0 + RING + WELL)

    # the latch's cross-coupled gates change sides in the band
    twist(d, "y", "x", g_latch, g_out)
    # The twist leaves y with more wiring capacitance than x, because y crosses in metal 3, and
    # 0.05 fF between x and y moves the trip point by about 0.2 mV. We draw x's drain bus longer by
    # the length that makes up for it in Magic's extraction. Only quiet nets lie along that part,
    # because coupling to a switching net would offset the trip point again.
    d.bus[("x", snap(below["x"]))].append(max(d.bus[("x", snap(below["x"]))]) + X_EXTRA)

    # trunks
    top = max(above.values()) + 0.3 + INSET
    for sign, (xn, pn, on) in ((-1, ("x", "p", "outn")), (1, ("y", "q", "outp"))):
        d.trunk(xn, -sign * x_column, (below["x"] - 0.1, above["x"] + 0.1))
        d.trunk(pn, -sign * p_column, (y, 1e9))
        out_strip = out["strip"][0]
        d.trunk(on, -sign * out_strip, (below["outn"] - 0.1, above["outn"] + 0.1))
        b.ports[on] = ("m3", -sign * out_strip, (below["outn"] + above["outn"]) / 2)
    b.clkb_level = g_clk
    b.ring("vss", y, top + RING, "p")
    return top + RING


# input pair, tail switch, tail source and the clock inverter

PATTERN = "ABBABAAB"    # two-finger units: common-centroid, and its own mirror image with A and B exchanged


def upper_region(b, y):
    """The input pair in the tail's well, then XMS and XMT in a VDDA well. XMS's gate bar is
    contacted at its two ends, where each half of the clock inverter drives it."""
    d = b.d
    (d1, g1, s1, _), (d2, g2, s2, _) = DEV["XM1"][0], DEV["XM2"][0]
    pa = DEV["XM1"][2]
    assert s1 == s2 and pa == DEV["XM2"][2]
    tail = s1

    # input pair: drains down to two levels, gates up to two, sources up to the tail bus
    wf = pa["w"] / (2 * PATTERN.count("A"))
    low = y + 0.3
    high = low + 2 * LEVEL
    yd = high + 0.8
    lc = yd + wf + 1.0
    ld = lc + LEVEL
    lt = ld + LEVEL
    # the pair's sources and XMS's drains reach the tail bus from two sides, on two levels drawn as one
    lt2 = lt + LEVEL
    d.joined.append((tail, lt, lt2))
    half_units = len(PATTERN) // 2
    pitch = SD + pa["l"]
    nf_half = 1 + 2 * half_units
    x0 = -(nf_half * pitch + SD / 2)
    for sign in (-1, 1):
        units = PATTERN[:half_units] if sign < 0 else PATTERN[half_units:]
        gates, strips = [], [tail]
        for unit in units:
            g, dn = (g1, d1) if unit == "A" else (g2, d2)
            gates += [g, g]
            strips += [dn, tail]
        if sign < 0:
            gates, strips = ["tie"] + gates, [tail] + strips
        else:
            gates, strips = gates + ["tie"], strips + [tail]
        # left: p on the upper drain level, inp on the lower gate level; the right the other way round
        bus = {d1: high, d2: low, tail: lt} if sign < 0 else {d1: low, d2: high, tail: lt}
        gbus = {g1: lc, g2: ld} if sign < 0 else {g1: ld, g2: lc}
        d.mos("plvt", x0 if sign < 0 else -SD / 2, yd, wf, pa["l"], gates, strips, bus, gbus, up=True)
    twist(d, d2, d1, low, high)
    twist(d, g1, g2, lc, ld)
    b.ports[g1] = ("m2", -0.5, lc)
    b.ports[g2] = ("m2", 0.5, lc)

    # the tail's well taps at the row's ends, joined in li to the outer source strips
    edge = -x0
    for sign in (-1, 1):
        tx = sign * (edge + 0.3 + RING / 2)
        n_tap(d, tail, tx - RING / 2, yd, tx + RING / 2, yd + wf)
        sx = sign * (edge - SD / 2)
        d.rect("li", min(tx, sx) - 0.085, yd + wf / 2 - 0.085, max(tx, sx) + 0.085, yd + wf / 2 + 0.085, tail)
    outer = edge + 0.3 + RING + WELL
    d.well(-outer, yd - WELL, outer, yd + wf + WELL)

    # tail switch, gates down, contacted beyond both ends of the row
    nets_s, model_s, ps = DEV["XMS"]
    clkb, ts = nets_s[1], nets_s[2]
    # XMS is as wide as the pair's well, so the clock inverter's NMOS fits under its bar's ends
    # outside that well; an even finger count keeps it its own mirror image
    nfs = 2
    while width(nfs, ps["l"]) / 2 < outer + 0.16 or ps["w"] / nfs > 2.0:
        nfs += 2
    wfs = ps["w"] / nfs
    wxs = width(nfs, ps["l"])
    ys = lt2 + 1.0
    bar = ys - 0.385
    # the clock PMOS reach VDDA below the ts levels, XMT above them, so their stubs never meet
    nets_p, model_p, pp = DEV["XMCP"]
    nfp, wfp = fingers(pp["w"] / 2, 2.0)
    lvd = max(ys + wfs, ys + wfp) + 0.6
    lts = lvd + LEVEL
    lts2 = lts + LEVEL
    lvd2 = lts2 + LEVEL
    d.joined.append((ts, lts, lts2))
    d.mos(kind_of(model_s), -wxs / 2, ys, wfs, ps["l"], [clkb] * nfs, strips_of(nets_s, nfs, "s"),
          {tail: lt2, ts: lts}, {}, up=False, pads="ends")
    pad = wxs / 2 + 0.35

    # clock inverter halves: PMOS beside each end in the well, NMOS under it outside the well
    nets_n, model_n, pn = DEV["XMCN"]
    clk = nets_p[1]
    nfn, wfn = fingers(pn["w"] / 2, 1.0)
    wcp, wcn = width(nfp, pp["l"]), width(nfn, pn["l"])
    yn1 = ys - 0.95
    yn0 = yn1 - wfn
    lclk = yn0 - 1.0
    lvss = lclk - LEVEL
    inner_p = max(pad + 0.6, pad - SD / 2 + wcn + 0.3)     # XMCP starts past XMCN's strips
    clk_column = inner_p + wcp + 0.35 + 0.7
    clkb_column = pad + 0.4
    for sign in (-1, 1):
        # each side's clkb and clk are buses of their own, 5 nm apart in height
        kb = snap(bar + (0.005 if sign > 0 else 0))
        kc = snap(lclk + (0.005 if sign > 0 else 0))
        d.cut("via1", sign * pad, kb, 0.15)
        d.rect("m1", sign * pad - 0.145, kb - 0.16, sign * pad + 0.145, kb + 0.16, clkb)
        d.bus[(clkb, kb)].append(sign * pad)
        # the inverter's clkb strip is the one nearest XMS
        strips = strips_of(nets_p, nfp, "s" if nfp % 2 else "d")
        xp = -(inner_p + wcp)
        if sign > 0:
            xp, strips = inner_p, strips[::-1]
        d.mos(kind_of(model_p), xp, ys, wfp, pp["l"], [clk] * nfp, strips, {clkb: kb, "vdda": lvd},
              {clk: kc}, up=False, pads="outer")
        strips = strips_of(nets_n, nfn, "s" if nfn % 2 else "d")
        xn = -pad + SD / 2 - wcn
        if sign > 0:
            xn, strips = pad - SD / 2, strips[::-1]
        d.mos(kind_of(model_n), xn, yn0, wfn, pn["l"], [clk] * nfn, strips, {clkb: kb, "vss": lvss},
              {clk: kc}, up=False, pads="outer")
        d.tap("vss", xn + wcn / 2 + sign * 0.4, lvss - RING / 2, wcn + 0.8, "p")
        d.trunk(clkb, sign * clkb_column, (b.clkb_level - 0.1, kb + 0.1))
        d.trunk(clk, sign * clk_column, (kc - 0.1, 1e9))

    # tail source, strips down to the ts and VDDA levels, gate bar up
    nets_t, model_t, pt = DEV["XMT"]
    nft, wft = fingers(pt["w"], 8.0)
    wxt = width(nft, pt["l"])
    yt = lvd2 + 0.6
    lvb = yt + wft + 1.0
    d.mos(kind_of(model_t), -wxt / 2, yt, wft, pt["l"], [nets_t[1]] * nft, strips_of(nets_t, nft, "s"),
          {ts: lts2, "vdda": lvd2}, {nets_t[1]: lvb}, up=True)
    b.ports[nets_t[1]] = ("m2", 0.0, lvb)

    # well tap along the top, and the clock's port bus above it
    ytap = lvb + 0.6
    d.tap("vdda", 0.0, ytap, 2 * b.half - 1.0, "n")
    d.well(-b.half - 0.3, ys - WELL, b.half + 0.3, ytap + RING + WELL)
    yclk = ytap + RING + 0.8
    d.bus[(clk, snap(yclk))] = [-clk_column, clk_column]
    b.ports[clk] = ("m2", 0.0, yclk)
    return yclk + 0.5


def main():
    half = driver_span() / 2 + 2.5
    b = Block(half)
    y = driver_regions(b, 0.0)
    y = core_region(b, y + GAP)
    upper_region(b, y + GAP)
    for net in ("vss", "vdda"):
        for x in b.edge[net]:
            b.d.trunk(net, x)
    b.d.finish()
    text = (ROOT / "cells" / "comparator.spice").read_text().replace("\n+", " ")
    ports = re.search(r"(?m)^\.subckt comparator (.*)$", text)[1].split()
    for net in ports:
        if net in b.ports:
            layer, x, y = b.ports[net]
        else:
            x, (lo, hi) = min((x, span) for (n, x), span in b.d.spans.items() if n == net)
            layer, y = "m3", (lo + hi) / 2
        b.d.label(net, layer, x, y)
    problems = b.d.check()
    for line in problems[:40]:
        print(line)
    b.d.write(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}, {len(problems)} problems")


if __name__ == "__main__":
    main()
