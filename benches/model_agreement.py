"""The model's codes for the convert and ripple benches' inputs, with parameters from block runs at the same corner."""
import os
from pathlib import Path

from comparator_trial import ComparatorTrials, Environment
from model_blocks import BlockError, model_parameters, offsets_against_common_mode, read_capacitors, supply_slope

from model.run import run_model

# convert and ripple run at TRIM = 0, whose one-unit imbalance leaves the trip a fraction of a millivolt positive.
# Every decision is taken at the input common mode, so the trip point is measured there only.
TRIM_CODE = 0
FIRST_CENTRE = 0.5e-3
FIRST_HALF_WIDTH = 3e-3


def deck_header(folder):
    """The models and parameters of the deck that signoff ran, for the block runs of its post script.

    A deck bench gets no header file of its own, so we take the lines of run.sp ahead of its cells.
    """
    lines = (folder / "run.sp").read_text().splitlines()
    marker = ".include cells.spice"
    if marker not in lines:
        raise BlockError(f"{folder / 'run.sp'} has no '{marker}' line")
    return "\n".join(lines[:lines.index(marker)]) + "\n"


def model_codes(folder, inputs, ripple=()):
    """Codes of the noiseless model for the deck's inputs.

    ripple holds the testbench's plusargs of a supply ripple. The trip point's slope against VDDA is then
    measured too and passed to the model, which holds it at zero otherwise, since the supply is constant.
    """
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.exists():
        header.write_text(deck_header(folder))
    env = Environment()
    vcm = env.vcm
    env.vref = float(os.environ["SIGNOFF_VREF"])

    trials = ComparatorTrials(env, log_name="trials.log")
    array_p, array_n = read_capacitors(trials.spice)
    trials.set_trim(TRIM_CODE)
    trials.decide(0.0)
    offsets = offsets_against_common_mode(trials, FIRST_CENTRE, FIRST_HALF_WIDTH, common_modes=(vcm,))
    env.vcm = vcm
    slope = 0.0
    if ripple:
        slope, trips = supply_slope(trials, TRIM_CODE, offsets[vcm])
        for vdd, trip in trips.items():
            print(f"model trip at {vdd:.2f} V: {1e3 * trip:.3f} mV")
        print(f"model_supply_slope_mv_per_v = {1e3 * slope:.3f}")

    # noise off, since the transistors' transient is noiseless
    parameters, steps = model_parameters(env, (array_p, array_n), offsets, TRIM_CODE, supply_slope=slope)
    for cm, offset in sorted(offsets.items(), reverse=True):
        print(f"model offset at {cm:.2f} V: {1e3 * offset:.3f} mV")
    print(f"model sampling gain {steps.gain:.5f}, cubic {steps.cubic:.5f} per V2, top-plate parasitic {1e15 * steps.cpar_p:.1f} / {1e15 * steps.cpar_n:.1f} fF")
    return run_model(parameters, inputs, env.folder / "model", noiseless=True, supply=ripple)
