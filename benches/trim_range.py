#!/usr/bin/env python3
"""Trim range: trip point at codes 0, +31 and -32 of the comparator on its sampled DAC arrays."""
import sys

from comparator_trial import TRIM_MAX_STEP, ComparatorTrials, Environment

from cinsar.measure import MeasureError, bisect_trip

TOLERANCE_V = 0.05e-3
WIDE_V = 0.2

# Brackets around where each trip is expected: code 0 near zero, the end codes 15 to 60 mV from it
# (25 to 46 mV of range over the corners and crossings). At ss_cold a bisection that starts at
# +/-0.2 V read the trip at code 0 0.54 mV lower than one that starts at +/-4 mV, because the trials
# remember large inputs over at least four trials, and the converter's own transition agrees with
# the narrow start (doc/failures/trial_memory.rst). A wide bracket is only the fallback when a trip
# lies outside.
ZERO_V = (-5e-3, 5e-3)
END_V = (15e-3, 60e-3)


def trip_point(trials, code, bracket):
    trials.set_trim(code)
    trials.decide(0.0)
    try:
        return bisect_trip(trials.decide, bracket[0], bracket[1], TOLERANCE_V)
    except MeasureError:
        return bisect_trip(trials.decide, -WIDE_V, WIDE_V, TOLERANCE_V)


def range_trips(trials):
    zero = trip_point(trials, 0, ZERO_V)
    top = trip_point(trials, 31, (zero + END_V[0], zero + END_V[1]))
    bottom = trip_point(trials, -32, (zero - END_V[1], zero - END_V[0]))
    return {0: zero, 31: top, -32: bottom}


def main():
    env = Environment()
    trials = ComparatorTrials(env, max_step=TRIM_MAX_STEP)
    trips = range_trips(trials)
    for name, code in (("zero", 0), ("top", 31), ("bottom", -32)):
        print(f"trip_{name}_mv = {1e3 * trips[code]:.3f}")
    print(f"up_mv = {1e3 * (trips[31] - trips[0]):.3f}")
    print(f"down_mv = {1e3 * (trips[0] - trips[-32]):.3f}")
    print(f"trials = {trials.trials}")


if __name__ == "__main__":
    sys.exit(main())
