#!/usr/bin/env python3
"""Model spectrum with the tracking loop on against the production code held, for one sndr sample."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinsar.spectrum import harmonics, sndr_db  # noqa: E402
from model.run import logged_parameters, simulate_model, trim_history  # noqa: E402

# coherent tone near Nyquist, 1 dB below full scale, as make model-records runs it
POINTS = 2 ** 14
CYCLES = 7853
SEED = 12

# conversions 0 to 6 after reset acquire the code with TRACK high, and conversion 7 loads it
ACQUISITION = 7


def largest_spur_dbc(codes, cycles):
    """Largest bin other than DC and the tone, against the tone, from a rectangular-window spectrum."""
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    tone = power[cycles]
    power[[0, cycles]] = 0.0
    return 10 * math.log10(power.max() / tone), int(power.argmax())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="an sndr run folder, such as build/track_spectrum/sndr/spec/sndr/ss_cold_sample_1")
    parser.add_argument("--out", default="build/track_spectrum")
    args = parser.parse_args()
    sample = Path(args.sample)
    plusargs, vcm = logged_parameters(sample / "model/model.log")
    values = dict(arg[1:].split("=", 1) for arg in plusargs if "=" in arg)
    production = int(float(values["trim_ref"]))
    bench = dict(line.split(" = ", 1) for line in (sample / "command.log").read_text().splitlines() if " = " in line)
    full_scale = float(bench["full_scale_v"])
    out = Path(args.out) / sample.name

    if math.gcd(CYCLES, POINTS) != 1:
        raise SystemExit("spectrum cycles share a factor with the record")
    amplitude = full_scale * 10 ** (-1 / 20)
    tone = amplitude * np.sin(2 * math.pi * CYCLES * np.arange(POINTS) / POINTS + 0.25)

    # same noise seed for both runs, so the codes differ only where the loop's code does
    record = {"sample": sample.name, "production_code": production, "points": POINTS,
              "tone_hz": 5e6 * CYCLES / POINTS}
    runs = {}
    for name, track in (("held", False), ("tracking", True)):
        folder = out / name
        codes = np.array(simulate_model(plusargs, vcm, tone, folder, seed=SEED, trim=production, track=track),
                         dtype=float)
        runs[name] = codes
        fundamental, second, third = harmonics(codes, CYCLES)
        spur, spur_bin = largest_spur_dbc(codes, CYCLES)
        history = [(conversion, code) for conversion, code in trim_history(folder) if conversion >= 0]
        after = [code for conversion, code in history if conversion > ACQUISITION]
        record[name] = {
            "sndr_db": sndr_db(codes, CYCLES),
            "hd3_dbc": 20 * math.log10(third / fundamental),
            "largest_spur_dbc": spur,
            "largest_spur_bin": spur_bin,
            "codes_in_force": history,
            "code_changes_after_acquisition": len(after),
        }
    record["codes_differing"] = int(np.sum(runs["held"] != runs["tracking"]))

    out.mkdir(parents=True, exist_ok=True)
    (out / "record.json").write_text(json.dumps(record, indent=1))
    print(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
