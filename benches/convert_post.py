#!/usr/bin/env python3
"""Codes and best-fit code error of the convert bench, from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.measure import code_error_lsb, read_conversions  # noqa: E402

POINTS = 8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(folder / "convert.txt")

    # wrdata gives a time column before every vector
    time = data[:, 0]
    values = data[:, 1::2]
    dvalid, bits, sample, vinp, vinn = values[:, 0], values[:, 1:11].T, values[:, 11], values[:, 12], values[:, 13]

    conversions = read_conversions(time, dvalid, list(bits), sample, vinp - vinn, vdd)
    if len(conversions) != POINTS:
        raise SystemExit(f"expected {POINTS} conversions, read {len(conversions)}")
    inputs = [vin for vin, _ in conversions]
    codes = [code for _, code in conversions]
    print("inputs (V): " + " ".join(f"{vin:+.4f}" for vin in inputs))
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"code_error_lsb = {code_error_lsb(inputs, codes):.3f}")


if __name__ == "__main__":
    sys.exit(main())
