#!/usr/bin/env python3
"""SNDR of the real-number model for a tone near Nyquist, with the parameters of this corner and sample."""
import math
import os
import sys

import numpy as np
from comparator_trial import ComparatorTrials, Environment
from model_blocks import array_steps, cpu_seconds, noise_estimate, offsets_against_common_mode, read_capacitors
from switch_hd import TONE_HZ, switch_distortion

from cinsar.spectrum import harmonics, sndr_db
from cinsar.trim import run_trim
from model.run import ModelParameters, run_model

POINTS = 1024
SAMPLE_RATE = 5e6
CYCLES = round(TONE_HZ / SAMPLE_RATE * POINTS)
BACKOFF_DB = 1.0

# The trial code is kept for every decision of the run, so the trim step only names the model's
# sensitivity to a code it never leaves.
NOMINAL_TRIM_STEP = 1.2e-3

# The arrays hold the comparator's common mode at the input's for every decision (bit 0 lowers it by
# about 1 mV), so the trip point is measured there only. The search leaves it up to one step below zero.
RESIDUAL_CENTRE = -1.0e-3
RESIDUAL_HALF_WIDTH = 2.0e-3


def main():
    started = cpu_seconds()
    env = Environment()
    vcm = env.vcm
    vref = float(os.environ["SIGNOFF_VREF"])
    env.vref = vref
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # comparator with its trim, loaded by the sampled arrays
    trials = ComparatorTrials(env)
    array_p, array_n = read_capacitors(trials.spice)
    code = run_trim(trials.set_trim, lambda: trials.decide(0.0), n=1).code
    trials.set_trim(code)
    trials.decide(0.0)
    offsets = offsets_against_common_mode(trials, RESIDUAL_CENTRE, RESIDUAL_HALF_WIDTH, common_modes=(vcm,))
    env.vcm = vcm

    # arrays, noise and switch
    steps = array_steps(env, array_p, array_n)
    noise = noise_estimate(env)
    (env.folder / "switch").mkdir(exist_ok=True)
    switch = switch_distortion(env.folder / "switch", env=env)

    parameters = ModelParameters(
        vref=vref, vcm=vcm, temp_c=temp, vdd=env.vdd,
        sw_a1=steps.gain, sw_a2=switch["a2_per_v"], sw_a3=steps.cubic + switch["a3_per_v2"],
        array_p=array_p, array_n=array_n, cpar_p=steps.cpar_p, cpar_n=steps.cpar_n,
        offsets=offsets, trim_ref=code, trim_step=NOMINAL_TRIM_STEP, supply_slope=0.0, noise_rms=noise)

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
    print(f"offset_mv = {1e3 * offsets[vcm]:.3f}")
    print(f"noise_mv = {1e3 * noise:.4f}")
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
