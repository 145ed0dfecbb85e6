#!/usr/bin/env python3
"""Capacitance of p against q and x against y in build/extracted/comparator.spice, net by net.

A StrongARM's offset follows the difference: one unit of trim, about 0.5 fF on p or q, moves the trip
point by about 0.8 mV, and x and y are about six times as sensitive. A switching net counts most: 0.03 fF
more of clkb on x than on y moved it by 0.5 mV. Each coupling to a net is set beside its mirror image
(p and q, x and y, inp and inn, outp and outn, enp and enq, trim_n and trim_p swapped)."""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWAP = {"p": "q", "x": "y", "inp": "inn", "outp": "outn"}
SWAP |= {b: a for a, b in SWAP.items()}


def mirror(net):
    if net in SWAP:
        return SWAP[net]
    m = re.fullmatch(r"(enp|enq|trim_p|trim_n)(\d+)(_b)?", net)
    if m:
        other = {"enp": "enq", "enq": "enp", "trim_p": "trim_n", "trim_n": "trim_p"}[m[1]]
        return other + m[2] + (m[3] or "")
    return net


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "comparator.spice"
    pair = defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            m = re.match(r"([\d.eE+-]+)([a-zA-Z]*)", words[3])
            value = float(m[1]) * {"f": 1, "a": 1e-3, "p": 1e3, "n": 1e6}.get(m[2][:1].lower(), 1e15)
            a, b = words[1], words[2]
            pair[(a, b)] += value
            pair[(b, a)] += value
    worst = 0.0
    for a, b in ("p", "q"), ("x", "y"):
        total = {n: sum(v for (u, _), v in pair.items() if u == n) for n in (a, b)}
        print(f"{a} {total[a]:.3f} fF, {b} {total[b]:.3f} fF, difference {total[a] - total[b]:+.3f} fF")
        others = sorted({o for (u, o) in pair if u == a} | {mirror(o) for (u, o) in pair if u == b})
        for o in others:
            here, there = pair.get((a, o), 0.0), pair.get((b, mirror(o)), 0.0)
            if abs(here - there) >= 0.005:
                print(f"   {a}-{o} {here:.3f}  {b}-{mirror(o)} {there:.3f}")
        worst = max(worst, abs(total[a] - total[b]))
    print(f"largest difference {worst:.3f} fF")


if __name__ == "__main__":
    main()
