#!/usr/bin/env python3
"""Production trim search on the comparator with its sampled DAC arrays, then the residual offset."""
import sys
import time

from comparator_trial import ComparatorTrials, Environment

from cinsar.measure import MeasureError, bisect_trip, peak_to_peak
from cinsar.trim import TrimSearch

NEAR_V = 8e-3
WIDE_V = 0.2
TOLERANCE_V = 0.05e-3
SUPPLIES_V = (1.62, 1.8, 1.98)
SETTLE_TRIALS = 3


def trip_point(trials, centre=0.0):
    try:
        return bisect_trip(trials.decide, centre - NEAR_V, centre + NEAR_V, TOLERANCE_V)
    except MeasureError:
        return bisect_trip(trials.decide, centre - WIDE_V, centre + WIDE_V, TOLERANCE_V)


def main():
    started = time.process_time()
    env = Environment()
    trials = ComparatorTrials(env)

    # The bench drives the comparator directly, so a decision never carries the previous
    # code and the tester's discarded DVALID is not needed here.
    search = TrimSearch(n=1)
    while not search.done:
        code = search.next_code()
        trials.set_trim(code)
        search.record(trials.decide(0.0))
    code = search.result.code
    trials.set_trim(code)

    offset = trip_point(trials)
    print(f"code = {code}")
    print(f"offset_mv = {1e3 * offset:.3f}")

    if env.corner == "tt":
        trips = {}
        for vdd in SUPPLIES_V:
            if abs(vdd - env.vdd) < 1e-6:
                trips[vdd] = offset
                continue
            trials.set_supply(vdd)
            for _ in range(SETTLE_TRIALS):
                trials.decide(0.0)
            trips[vdd] = trip_point(trials, offset)
        trials.set_supply(env.vdd)
        for vdd, trip in trips.items():
            print(f"offset_{int(round(vdd * 100))}_mv = {1e3 * trip:.3f}")
        print(f"shift_mv = {1e3 * peak_to_peak(list(trips.values())):.3f}")

    print(f"trials = {trials.trials}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
