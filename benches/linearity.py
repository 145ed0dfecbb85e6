#!/usr/bin/env python3
"""DNL and INL of the real-number model from a code-density ramp, with the parameters of this corner and sample."""
import os
import sys

import numpy as np
from comparator_trial import Environment
from model_blocks import cpu_seconds, sample_parameters

from model.run import code_density, run_model

# ramp over the whole range with about 32 conversions a code
CONVERSIONS = 2 ** 15
OVERDRIVE = 1.02


def worst(values):
    return float(values[np.argmax(np.abs(values))])


def main():
    started = cpu_seconds()
    env = Environment()
    env.vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    parameters, code, _ = sample_parameters(env)

    full_scale = parameters.full_scale()
    ramp = np.linspace(-OVERDRIVE * full_scale, OVERDRIVE * full_scale, CONVERSIONS)
    codes = run_model(parameters, ramp, env.folder / "model", seed=seed)
    dnl, inl = code_density(codes)

    print(f"code = {code}")
    print(f"full_scale_v = {full_scale:.4f}")
    print(f"dnl_min_lsb = {dnl.min():.3f}")
    print(f"dnl_max_lsb = {dnl.max():.3f}")
    print(f"inl_min_lsb = {inl.min():.3f}")
    print(f"inl_max_lsb = {inl.max():.3f}")
    print(f"missing_codes = {int(np.sum(dnl <= -0.999))}")
    print(f"dnl_lsb = {worst(dnl):.3f}")
    print(f"inl_lsb = {worst(inl):.3f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
