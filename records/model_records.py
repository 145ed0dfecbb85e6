#!/usr/bin/env python3
"""Records too long for CI, on the model with the parameters of one sndr sample: code density and a long spectrum."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.spectrum import harmonics, sndr_db  # noqa: E402
from model.run import code_density, logged_parameters, simulate_model  # noqa: E402

# ramp over the whole range with about 64 conversions a code
DENSITY_CONVERSIONS = 2 ** 16
DENSITY_OVERDRIVE = 1.02

# coherent tone near Nyquist, 1 dB below full scale
SPECTRUM_POINTS = 2 ** 14
SPECTRUM_CYCLES = 7853


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="an sndr run folder, such as build/signoff/cinsar.sim.sndr/spec/sndr/ss_cold_sample_1")
    parser.add_argument("--out", default="build/model_records")
    args = parser.parse_args()
    sample = Path(args.sample)
    plusargs, vcm = logged_parameters(sample / "model/model.log")
    bench = dict(line.split(" = ", 1) for line in (sample / "command.log").read_text().splitlines() if " = " in line)
    full_scale = float(bench["full_scale_v"])
    out = Path(args.out) / sample.name

    # code density
    ramp = np.linspace(-DENSITY_OVERDRIVE * full_scale, DENSITY_OVERDRIVE * full_scale, DENSITY_CONVERSIONS)
    codes = simulate_model(plusargs, vcm, ramp, out / "density", seed=11)
    dnl, inl = code_density(codes)
    missing = int(np.sum(dnl <= -0.999))

    # long spectrum
    if math.gcd(SPECTRUM_CYCLES, SPECTRUM_POINTS) != 1:
        raise SystemExit("spectrum cycles share a factor with the record")
    amplitude = full_scale * 10 ** (-1 / 20)
    tone = amplitude * np.sin(2 * math.pi * SPECTRUM_CYCLES * np.arange(SPECTRUM_POINTS) / SPECTRUM_POINTS + 0.25)
    spectrum_codes = np.array(simulate_model(plusargs, vcm, tone, out / "spectrum", seed=12), dtype=float)
    fundamental, second, third = harmonics(spectrum_codes, SPECTRUM_CYCLES)
    record = {
        "sample": sample.name,
        "full_scale_v": full_scale,
        "dnl_lsb": [float(dnl.min()), float(dnl.max())],
        "inl_lsb": [float(inl.min()), float(inl.max())],
        "missing_codes": missing,
        "spectrum_points": SPECTRUM_POINTS,
        "tone_hz": 5e6 * SPECTRUM_CYCLES / SPECTRUM_POINTS,
        "sndr_db": sndr_db(spectrum_codes, SPECTRUM_CYCLES),
        "hd2_dbc": 20 * math.log10(second / fundamental),
        "hd3_dbc": 20 * math.log10(third / fundamental),
    }
    (out / "record.json").write_text(json.dumps(record, indent=1))
    print(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
