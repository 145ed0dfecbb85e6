#!/usr/bin/env python3
"""Codes of the convert and ripple benches, decoded from the waveforms the deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.measure import code_error_lsb, crossings, read_conversions, spread_lsb  # noqa: E402

BENCHES = {"convert": 8, "ripple": 6}

# ripple.sp's square ripple on VDDA, for the model: 50 mV, 7 MHz, 1 ns edges, rising at 20 ns and so
# 22.5 ns ahead of the first conversion at 42.5 ns. The deck's own lines are checked against these,
# so that an edit of one cannot leave the model a different ripple.
RIPPLE = ("+ripple_v=0.05", "+ripple_hz=7e6", "+ripple_edge_ps=1000", "+ripple_lead_ps=22500")
RIPPLE_DECK_LINES = (".param ripple=50m",
                     "Vsupply supply 0 pulse({vdd-ripple/2} {vdd+ripple/2} 20n 1n 1n {1/14meg-1n} {1/7meg})")


def check_ripple_deck(deck_text):
    lines = [line.strip() for line in deck_text.splitlines()]
    missing = [line for line in RIPPLE_DECK_LINES if line not in lines]
    if missing:
        raise SystemExit("the deck's ripple is not the one given to the model; no line: " + "; ".join(missing))


def conversions(folder, name, vdd):
    data = np.loadtxt(folder / f"{name}.txt")

    # wrdata gives a time column before every vector
    time = data[:, 0]
    values = data[:, 1::2]
    dvalid, bits, sample = values[:, 0], list(values[:, 1:11].T), values[:, 11]
    vdiff = values[:, 12] - values[:, 13]
    found = read_conversions(time, dvalid, bits, sample, vdiff, vdd)
    if len(found) != BENCHES[name]:
        raise SystemExit(f"expected {BENCHES[name]} conversions, read {len(found)}")
    return found


def shorted_plates(folder, vdd):
    """Plate difference at the shorted decision's edge (cmp_clk rising while DVALID is high) of each conversion."""
    data = np.loadtxt(folder / "convert.txt")
    time, dvalid = data[:, 0], data[:, 1]
    half = vdd / 2
    high = dvalid > half
    starts = time[np.flatnonzero(high[1:] & ~high[:-1]) + 1]
    ends = time[np.flatnonzero(~high[1:] & high[:-1]) + 1]

    plates = np.loadtxt(folder / "plates.txt")
    plate_time, top_p, top_n, clock = plates[:, 0], plates[:, 1], plates[:, 3], plates[:, 5]
    edges = []
    for start in starts:
        stop = ends[ends > start]
        if stop.size == 0:
            raise SystemExit(f"DVALID at {start:g} s does not fall")
        inside = crossings(plate_time, clock, half, "rise", start, stop[0])
        if len(inside) != 1:
            raise SystemExit(f"{len(inside)} cmp_clk edges while DVALID is high from {start:g} s, expected 1")
        edge = inside[0]
        edges.append((edge, float(np.interp(edge, plate_time, top_p - top_n))))
    return edges


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "convert"
    if name not in BENCHES:
        raise SystemExit(f"unknown bench {name}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = conversions(folder, name, float(os.environ["SIGNOFF_VDD"]))
    inputs = [vin for vin, _ in found]
    codes = [code for _, code in found]
    print("inputs (V): " + " ".join(f"{vin:+.4f}" for vin in inputs))
    print("codes: " + " ".join(str(code) for code in codes))

    if name == "convert":
        print(f"code_error_lsb = {code_error_lsb(inputs, codes):.3f}")

        # shorted plates after the two full-scale conversions
        edges = shorted_plates(folder, float(os.environ["SIGNOFF_VDD"]))
        if len(edges) != len(found):
            raise SystemExit(f"{len(edges)} shorted decisions for {len(found)} conversions")
        ends = [index for index, vin in enumerate(inputs) if abs(abs(vin) - 1.08) < 0.02]
        if len(ends) != 2:
            raise SystemExit(f"expected the conversions at +1.08 and -1.08 V, found {len(ends)}")
        for index in ends:
            edge, difference = edges[index]
            print(f"shorted plates after {inputs[index]:+.4f} V, edge at {edge * 1e9:.3f} ns: {difference * 1e6:+.3f} uV")
            print(f"settle_uv = {difference * 1e6:.3f}")
        from model_agreement import model_codes
        model = model_codes(folder, inputs)
        print("model codes: " + " ".join(str(code) for code in model))
        print(f"model_diff_lsb = {max(abs(a - b) for a, b in zip(model, codes))}")
    else:
        groups = {}
        for vin, code in found:
            groups.setdefault(round(vin, 2), []).append(code)
        print(f"spread_lsb = {spread_lsb(groups)}")

        from model_agreement import model_codes
        check_ripple_deck((folder / "run.sp").read_text())
        model = model_codes(folder, inputs, ripple=RIPPLE)
        print("model codes: " + " ".join(str(code) for code in model))
        model_groups = {}
        for vin, code in zip(inputs, model):
            model_groups.setdefault(round(vin, 2), []).append(code)
        print(f"model_spread_lsb = {spread_lsb(model_groups)}")


if __name__ == "__main__":
    sys.exit(main())
