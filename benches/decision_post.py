#!/usr/bin/env python3
"""Decision time of the decision bench, read from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.measure import crossing_time, decision_time, rail_drift  # noqa: E402

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    tclk = 1.0 / float(os.environ["SIGNOFF_FCLK"])
    tconv = 16 * tclk
    data = np.loadtxt(folder / "decision.txt")

    # wrdata gives a time column before every vector
    time, clock, q, qb = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = vdd / 2

    # First decision of conversions 2 and 3, each after a whole conversion of decisions. The time runs
    # to q, the latch output that the logic captures, which moves after qb when it falls.
    times, first_edges = [], []
    for k in (1, 2):
        after = k * tconv + 4.5 * tclk - 1e-9
        start = crossing_time(time, clock, half, "rise", after=after)
        edge = "fall" if np.interp(start, time, q) > half else "rise"
        times.append(crossing_time(time, q, half, edge, after=start) - start)
        first_edges.append(decision_time(time, clock, q, qb, vdd, after=after))
    print("decision times to q (ns): " + " ".join(f"{1e9 * t:.3f}" for t in times))
    print(f"t_dec_ns = {1e9 * max(times):.4f}")
    print(f"t_first_edge_ns = {1e9 * max(first_edges):.4f}")

    # Rails just before each of the ten decisions of conversions 2 and 3, against the first decision
    rails = np.loadtxt(folder / "rails.txt")
    for name, column in (("vload", 1), ("vbias", 3)):
        drifts = [rail_drift(rails[:, 0], rails[:, column],
                             [k * tconv + (4.5 + j) * tclk - 0.05e-9 for j in range(10)])
                  for k in (1, 2)]
        worst = max(drifts, key=abs)
        print(f"{name}_drift_mv = {1e3 * worst:.3f}")


if __name__ == "__main__":
    sys.exit(main())
