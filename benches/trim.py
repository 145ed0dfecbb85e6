#!/usr/bin/env python3
"""Production trim search on the comparator with its sampled DAC arrays, then the residual offset."""
import resource
import sys

from comparator_trial import TRIM_MAX_STEP, ComparatorTrials, Environment

from cinsar.measure import MeasureError, bisect_trip, peak_to_peak
from cinsar.trim import run_trim

RESIDUAL_V = (-4e-3, 1e-3)
SHIFT_V = (-2e-3, 2e-3)
WIDE_V = 0.2
TOLERANCE_V = 0.05e-3
SUPPLIES_V = (1.62, 1.8, 1.98)
SETTLE_TRIALS = 1


def trip_point(trials, centre, bracket):
    try:
        return bisect_trip(trials.decide, centre + bracket[0], centre + bracket[1], TOLERANCE_V)
    except MeasureError:
        return bisect_trip(trials.decide, centre - WIDE_V, centre + WIDE_V, TOLERANCE_V)


def trim_and_residual(trials):
    # The procedure runs as a tester runs it, discarding the first decision after each write. Here
    # that trial also lets the enable rail settle after the groups switch.
    result = run_trim(trials.set_trim, lambda: trials.decide(0.0), n=1)
    code = result.code
    trials.set_trim(code)
    trials.decide(0.0)

    # the search leaves the trip up to one step below zero
    return code, trip_point(trials, 0.0, RESIDUAL_V)


def supply_point(trials, vdd, code, centre):
    """Trip point with the kept code at another supply, from a transient that starts there."""
    trials.restart(vdd)
    trials.set_trim(code)
    for _ in range(SETTLE_TRIALS):
        trials.decide(0.0)
    return trip_point(trials, centre, SHIFT_V)


def main():
    env = Environment()
    trials = ComparatorTrials(env, max_step=TRIM_MAX_STEP)
    code, offset = trim_and_residual(trials)
    print(f"code = {code}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"trials = {trials.trials}")

    if env.corner == "tt":
        trips = {}
        for vdd in SUPPLIES_V:
            if abs(vdd - env.vdd) < 1e-6:
                trips[vdd] = offset
            else:
                trips[vdd] = supply_point(trials, vdd, code, offset)
        for vdd, trip in trips.items():
            print(f"offset_{int(round(vdd * 100))}_mv = {1e3 * trip:.3f}")
        print(f"shift_mv = {1e3 * peak_to_peak(list(trips.values())):.3f}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
