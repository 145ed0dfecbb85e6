#!/usr/bin/env python3
"""Trim range: trip point at codes 0, +31 and -32 of the comparator on its sampled DAC arrays."""
import sys

from comparator_trial import ComparatorTrials, Environment

from cinsar.measure import bisect_trip

BRACKET_V = 0.2
TOLERANCE_V = 0.05e-3


def trip_point(trials, code):
    trials.set_trim(code)
    trials.decide(0.0)
    return bisect_trip(trials.decide, -BRACKET_V, BRACKET_V, TOLERANCE_V)


def range_trips(trials):
    return {code: trip_point(trials, code) for code in (0, 31, -32)}


def main():
    env = Environment()
    trials = ComparatorTrials(env)
    trips = range_trips(trials)
    for name, code in (("zero", 0), ("top", 31), ("bottom", -32)):
        print(f"trip_{name}_mv = {1e3 * trips[code]:.3f}")
    print(f"up_mv = {1e3 * (trips[31] - trips[0]):.3f}")
    print(f"down_mv = {1e3 * (trips[0] - trips[-32]):.3f}")
    print(f"trials = {trials.trials}")


if __name__ == "__main__":
    sys.exit(main())
