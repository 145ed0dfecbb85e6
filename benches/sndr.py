#!/usr/bin/env python3
"""SNDR of the real-number model for a tone near Nyquist, with the parameters of this corner and sample."""
import math
import os
import sys

import numpy as np
from comparator_trial import Environment
from model_blocks import cpu_seconds, sample_parameters
from switch_hd import TONE_HZ

from cinsar.spectrum import harmonics, sndr_db
from model.run import run_model

POINTS = 1024
SAMPLE_RATE = 5e6
CYCLES = round(TONE_HZ / SAMPLE_RATE * POINTS)
BACKOFF_DB = 1.0


def main():
    started = cpu_seconds()
    env = Environment()
    env.vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    parameters, code, steps = sample_parameters(env)

    # coherent tone 1 dB below this sample's full scale
    full_scale = parameters.full_scale()
    amplitude = full_scale * 10 ** (-BACKOFF_DB / 20)
    phase = 2 * math.pi * CYCLES * np.arange(POINTS) / POINTS
    inputs = amplitude * np.sin(phase + 0.25)
    codes = np.array(run_model(parameters, inputs, env.folder / "model", seed=seed), dtype=float)
    if codes.min() <= 0 or codes.max() >= 1023:
        raise SystemExit(f"the tone clipped: codes {codes.min():.0f} to {codes.max():.0f}")
    tone_lsb = harmonics(codes, CYCLES, orders=(1,))[0]

    print(f"code = {code}")
    print(f"offset_mv = {1e3 * parameters.offsets[parameters.vcm]:.3f}")
    print(f"noise_mv = {1e3 * parameters.noise_rms:.4f}")
    print(f"sampling_gain = {steps.gain:.5f}")
    print(f"sampling_cubic_per_v2 = {steps.cubic:.5f}")
    print(f"cpar_p_ff = {1e15 * steps.cpar_p:.1f}")
    print(f"cpar_n_ff = {1e15 * steps.cpar_n:.1f}")
    print(f"full_scale_v = {full_scale:.4f}")
    print(f"tone_v = {amplitude:.4f}")
    print(f"tone_lsb = {tone_lsb:.1f}")
    print(f"tone_hz = {TONE_HZ:.0f}")
    print(f"sndr_db = {sndr_db(codes, CYCLES):.2f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
