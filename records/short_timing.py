#!/usr/bin/env python3
"""Plate short against the sampling switches on the convert deck: break before make, and the shorted plates."""
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from comparator_trial import Environment  # noqa: E402
from kick import simulate  # noqa: E402

from cinsar.measure import MeasureError, crossing_time, crossings, read_conversions, value_at  # noqa: E402
from cinsar.spice import SpiceError  # noqa: E402

NODES = ["xdut.plate_short", "xdut.sample", "xdut.xswp.gate", "xdut.xswn.gate", "vinp", "vinn",
         "xdut.top_p", "xdut.top_n", "xdut.cmp_clk", "dvalid"] + [f"dout{bit}" for bit in range(10)]

# Threshold by constant current, 100 nA times W/L, at 50 mV drain and no body bias
THRESHOLD_DECK = """* threshold of the short's device
.include {header}
Xref d g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
Vd d 0 0.05
Vg g 0 0
.options num_threads=1
.control
set num_threads=1
dc vg 0 1.2 1m
let id = -i(vd)
meas dc vth_v find v(g) when id={current:.6e}
.endc
.end
"""
THRESHOLD_CURRENT = 100e-9 * 8 / 0.15

# Plate difference points for the settling time constant
FIT_MV = (1.0, 0.1)


def threshold(env):
    deck = env.folder / "threshold.sp"
    deck.write_text(THRESHOLD_DECK.format(header=env.header, current=THRESHOLD_CURRENT))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=env.folder)
    (env.folder / "threshold.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^vth_v\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise SpiceError(f"threshold run failed, see {env.folder / 'threshold.log'}")
    return float(found[1])


def break_before_make(waves, vth, vdd):
    """At each rise of sample: when the short's gate falls below VTH and each sampling gate's VGS rises above it."""
    t = waves["time"]
    rows = []
    for rise in crossings(t, waves["xdut.sample"], vdd / 2, "rise"):
        start = rise - 2e-9

        # the short is open from reset up to the first conversion's cycle 14
        if value_at(t, waves["xdut.plate_short"], start) < vth:
            continue
        short_off = crossing_time(t, waves["xdut.plate_short"], vth, "fall", start)
        row = [rise, short_off]
        for side in "pn":
            source = np.minimum(waves[f"vin{side}"], waves[f"xdut.top_{side}"])
            row.append(crossing_time(t, waves[f"xdut.xsw{side}.gate"] - source, vth, "rise", start))
        make = min(row[2:])
        row.append(value_at(t, waves["xdut.plate_short"], make))
        rows.append(row)
    return rows


def shorted_plates(waves, vdd):
    """Plates at the cycle-15 comparator edge after the two full-scale conversions, and the settling tau."""
    t = waves["time"]
    found = read_conversions(t, waves["dvalid"], [waves[f"dout{bit}"] for bit in range(10)], waves["xdut.sample"],
                             waves["vinp"] - waves["vinn"], vdd)
    high = waves["dvalid"] > vdd / 2
    starts = t[np.flatnonzero(high[1:] & ~high[:-1]) + 1]
    ends = t[np.flatnonzero(~high[1:] & high[:-1]) + 1]
    if len(starts) != len(found):
        raise MeasureError(f"{len(starts)} DVALID pulses for {len(found)} conversions")
    difference = waves["xdut.top_p"] - waves["xdut.top_n"]
    rows = []
    for (vin, _), start in zip(found, starts):
        if abs(abs(vin) - 1.08) > 0.02:
            continue
        stop = ends[ends > start][0]
        edge = crossings(t, waves["xdut.cmp_clk"], vdd / 2, "rise", start, stop)
        if len(edge) != 1:
            raise MeasureError(f"{len(edge)} comparator edges while DVALID is high from {start:g} s")
        closes = crossing_time(t, waves["xdut.plate_short"], vdd / 2, "rise", edge[0] - 20e-9)

        # decay between the two fit points, after the arrays' return to reset has peaked
        window = (t > closes) & (t < edge[0])
        magnitude = np.abs(difference[window])
        times = t[window]
        peak = np.argmax(magnitude)
        magnitude, times = magnitude[peak:], times[peak:]
        points = []
        for level in FIT_MV:
            below = np.flatnonzero(magnitude < 1e-3 * level)
            if below.size == 0:
                raise MeasureError(f"the plates never come within {level} mV before the edge at {edge[0]:g} s")
            points.append(times[below[0]])
        tau = (points[1] - points[0]) / np.log(FIT_MV[0] / FIT_MV[1])
        rows.append((vin, closes, edge[0], value_at(t, waves["xdut.top_p"], edge[0]),
                     value_at(t, waves["xdut.top_n"], edge[0]), value_at(t, difference, edge[0]), tau))
    if len(rows) != 2:
        raise MeasureError(f"expected the conversions at +1.08 and -1.08 V, found {len(rows)}")
    return rows


def main():
    started = time.process_time()
    env = Environment()
    vth = threshold(env)
    waves = simulate(env, NODES, "short_timing")
    print(f"VTH of the short's nfet_01v8 8/0.15 (100 nA W/L at 50 mV, no body bias) at {env.corner}: {vth:.3f} V")

    print()
    print(f"{'sample rise ns':>14} {'short < VTH ns':>15} {'swp on ns':>10} {'swn on ns':>10} "
          f"{'margin ns':>10} {'short gate V':>13}")
    margins = []
    for rise, off, on_p, on_n, gate in break_before_make(waves, vth, env.vdd):
        margin = min(on_p, on_n) - off
        margins.append(margin)
        print(f"{1e9 * rise:>14.3f} {1e9 * off:>15.3f} {1e9 * on_p:>10.3f} {1e9 * on_n:>10.3f} "
              f"{1e9 * margin:>10.3f} {gate:>13.3f}")

    print()
    print(f"{'input V':>8} {'short closes ns':>16} {'edge ns':>9} {'top_p V':>9} {'top_n V':>9} "
          f"{'difference uV':>14} {'tau ns':>7}")
    plates = shorted_plates(waves, env.vdd)
    for vin, closes, edge, top_p, top_n, difference, tau in plates:
        print(f"{vin:>+8.4f} {1e9 * closes:>16.3f} {1e9 * edge:>9.3f} {top_p:>9.5f} {top_n:>9.5f} "
              f"{1e6 * difference:>+14.3f} {1e9 * tau:>7.3f}")

    # time that 2.3 V needs to reach 23 uV at the slowest tau seen, the one near the common mode
    tau = max(row[6] for row in plates)
    window = min(row[2] - row[1] for row in plates)
    print()
    print(f"vth_v = {vth:.4f}")
    print(f"break_margin_ns = {1e9 * min(margins):.3f}")
    print(f"settle_worst_uv = {1e6 * max(abs(row[5]) for row in plates):.3f}")
    print(f"tau_ns = {1e9 * tau:.3f}")
    print(f"full_swing_settle_ns = {1e9 * tau * np.log(2.3 / 23e-6):.2f}")
    print(f"short_window_ns = {1e9 * window:.2f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
