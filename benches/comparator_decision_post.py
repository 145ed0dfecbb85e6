#!/usr/bin/env python3
"""Decision time of the comparator_decision bench, read from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.measure import MeasureError, crossing_time  # noqa: E402

SKIP = 2  # the first decisions start from the bias's and the latch's initial state


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    tclk = 1.0 / float(os.environ["SIGNOFF_FCLK"])
    data = np.loadtxt(folder / "decision.txt")

    # wrdata gives a time column before every vector
    time, clock, q, vdiff = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    half = vdd / 2

    # Each clock decides the opposite sign of the last, so q moves every cycle. The time runs from cmp_clk
    # rising through vdd/2 to q crossing vdd/2, and q must settle on the input's sign (q high for inp > inn).
    times, wrong = [], 0
    cycles = int(time[-1] / tclk)
    for k in range(SKIP, cycles):
        start = crossing_time(time, clock, half, "rise", after=k * tclk)
        sign = np.interp(start, time, vdiff) > 0
        end = crossing_time(time, clock, half, "fall", after=start)
        edge = "rise" if sign else "fall"
        try:
            crossed = crossing_time(time, q, half, edge, after=start)
        except MeasureError:
            crossed = np.inf       # q never moved the right way
        if crossed > end or (np.interp(end, time, q) > half) != sign:
            wrong += 1
            continue
        times.append(crossed - start)
    print("decision times to q (ns): " + " ".join(f"{1e9 * t:.3f}" for t in times))
    if wrong or not times:
        print(f"{wrong} of {cycles - SKIP} decisions wrong or later than the clock's high half")
        return 1
    print(f"t_dec_ns = {1e9 * max(times):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
