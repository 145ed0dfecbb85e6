#!/usr/bin/env python3
"""Trip point with one array's bottom plates all at VREF and the other's all at ground, against the trials' state."""
import sys

from comparator_trial import ComparatorTrials, Environment

from cinsar.measure import MeasureError, bisect_trip

TOLERANCE_V = 0.02e-3
NEAR_V = (-5e-3, 5e-3)
WIDE_V = 0.2

# dac_p, dac_n as the logic drives them; (0, 1) is a full-scale negative input late in its conversion
STATES = {"trial": (0, 0), "p_vref": (0, 1), "n_vref": (1, 0)}


def trip_point(trials, state):
    trials.set_arrays(*state)

    # Two trials at zero input let the bottom plates and the trip point settle in the new state.
    trials.decide(0.0)
    trials.decide(0.0)
    try:
        return bisect_trip(trials.decide, NEAR_V[0], NEAR_V[1], TOLERANCE_V)
    except MeasureError:
        return bisect_trip(trials.decide, -WIDE_V, WIDE_V, TOLERANCE_V)


def main():
    env = Environment()
    trials = ComparatorTrials(env)
    trials.set_trim(0)
    trips = {name: trip_point(trials, state) for name, state in STATES.items()}
    for name, trip in trips.items():
        print(f"trip_{name}_mv = {1e3 * trip:.4f}")
    print(f"kick_p_vref_mv = {1e3 * (trips['p_vref'] - trips['trial']):.4f}")
    print(f"kick_n_vref_mv = {1e3 * (trips['n_vref'] - trips['trial']):.4f}")
    print(f"trials = {trials.trials}")


if __name__ == "__main__":
    sys.exit(main())
