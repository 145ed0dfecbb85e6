#!/usr/bin/env python3
"""Plates and comparator nodes around the MSB decision and the shorted decision of one zero-input conversion."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from comparator_trial import Environment  # noqa: E402
from track_step import MAX_STEP, OPTIONS  # noqa: E402
from whole_converter import converter_in_step, trimmed  # noqa: E402

NODES = ["xdut.top_p", "xdut.top_n", "xdut.cmp_clk", "xdut.plate_short", "xdut.cmp", "xdut.sample", "vinp", "vinn",
         "xdut.xswp.gate", "xdut.xswn.gate",
         "xdut.xcmp.p", "xdut.xcmp.q", "xdut.xcmp.x", "xdut.xcmp.y", "xdut.xcmp.tail",
         "xdut.vbias", "xdut.vload", "xdut.vtrim"]
AFTER_NS = (-0.2, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0)
DECIDED = 5e-9


def rising_edges(time, wave, level):
    above = wave > level
    return [float(np.interp(level, wave[i - 1:i + 1], time[i - 1:i + 1]))
            for i in range(1, len(wave)) if above[i] and not above[i - 1]]


def main():
    env = Environment()
    code, residual, trial_listing = trimmed(env)
    converter, shared = converter_in_step(env, trial_listing, MAX_STEP, OPTIONS, trim=code, saves=NODES)
    print(f"shared_devices = {shared}")
    print(f"search_code = {code}")
    print(f"residual_mv = {1e3 * residual:.3f}")

    # two zero-input conversions, the second read
    converter.decide(0.0)
    start = converter.pause(converter.conversion)
    msb = converter.decide(0.0)
    end = converter.pause(converter.conversion)
    converter.run_to(end + DECIDED)

    time = np.array(converter.spice.vector("time"))
    edges = [edge for edge in rising_edges(time, np.array(converter.spice.vector("xdut.cmp_clk")), env.vdd / 2)
             if start + 0.25 * converter.tclk < edge < end + DECIDED]
    if len(edges) != 11:
        raise SystemExit(f"{len(edges)} comparator edges in the conversion, expected 11")
    shorted = converter.level("xdut.cmp", end + DECIDED)
    print(f"msb_decision = {msb}")
    print(f"shorted_decision = {shorted}")

    def value(node, when):
        return converter.spice.value_at(node, when)

    # plates from tracking through the hold to the MSB edge
    conversion_start = edges[0] - 4.5 * converter.tclk
    print("== plates through the sample phase and the hold (times from the conversion's first edge)")
    print("  t_ns  sample_v  inputs_uv  plates_uv  plate_cm_mv  gate_p_v  gate_n_v")
    for cycles in (1.0, 2.0, 3.0, 3.9, 4.0, 4.02, 4.05, 4.1, 4.2, 4.5, 4.9):
        when = conversion_start + cycles * converter.tclk
        print(f"  {1e9 * (when - conversion_start):5.2f}  {value('xdut.sample', when):6.3f}  "
              f"{1e6 * (value('vinp', when) - value('vinn', when)):+9.2f}  "
              f"{1e6 * (value('xdut.top_p', when) - value('xdut.top_n', when)):+9.2f}  "
              f"{1e3 * 0.5 * (value('xdut.top_p', when) + value('xdut.top_n', when)):10.3f}  "
              f"{value('xdut.xswp.gate', when):6.3f}  {value('xdut.xswn.gate', when):6.3f}")

    for name, edge in (("msb", edges[0]), ("shorted", edges[10])):
        print(f"== {name} edge at {1e9 * edge:.3f} ns, plate_short {value('xdut.plate_short', edge):.3f} V")
        print("  t_ns  plates_uv  plate_cm_mv  p_q_mv  x_y_mv  tail_v  vbias_mv  vload_mv  vtrim_mv")
        for after in AFTER_NS:
            when = edge + 1e-9 * after
            plates = value("xdut.top_p", when) - value("xdut.top_n", when)
            cm = 0.5 * (value("xdut.top_p", when) + value("xdut.top_n", when))
            print(f"  {after:+.1f}  {1e6 * plates:+9.2f}  {1e3 * cm:10.3f}  "
                  f"{1e3 * (value('xdut.xcmp.p', when) - value('xdut.xcmp.q', when)):+7.2f}  "
                  f"{1e3 * (value('xdut.xcmp.x', when) - value('xdut.xcmp.y', when)):+7.1f}  "
                  f"{value('xdut.xcmp.tail', when):.3f}  {1e3 * value('xdut.vbias', when):8.2f}  "
                  f"{1e3 * value('xdut.vload', when):8.2f}  {1e3 * value('xdut.vtrim', when):8.2f}")


if __name__ == "__main__":
    sys.exit(main())
