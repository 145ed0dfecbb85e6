#!/usr/bin/env python3
"""Production trim search on the comparator with its sampled DAC arrays, then the residual offset."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from comparator_trial import ComparatorTrials, Environment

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


def supply_point(code, centre):
    """Trip point with the kept code at this process's supply, from a transient that starts there.

    vtrim follows VDDA through a 0.44 us filter, so a supply stepped inside one transient would leave
    the trim drivers at the old supply. A new run at each supply starts with every rail settled, and
    the same seed draws the same mismatch.
    """
    env = Environment()
    trials = ComparatorTrials(env)
    trials.set_supply(env.vdd)
    trials.set_trim(code)
    for _ in range(SETTLE_TRIALS):
        trials.decide(0.0)
    print(f"trip_mv = {1e3 * trip_point(trials, centre, SHIFT_V):.4f}")
    print(f"trials = {trials.trials}")


def offset_at(vdd, code, centre, folder):
    folder.mkdir(exist_ok=True)
    run = subprocess.run([sys.executable, __file__, point_argument(code, centre)], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}"})
    (folder / "supply_point.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^trip_mv = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise SystemExit(f"supply point at {vdd:g} V failed, see {folder / 'supply_point.log'}")
    return 1e-3 * float(found[1])


def main():
    started = time.process_time()
    env = Environment()
    trials = ComparatorTrials(env)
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
                trips[vdd] = offset_at(vdd, code, offset, Path(env.folder) / f"supply_{int(round(vdd * 100))}")
        for vdd, trip in trips.items():
            print(f"offset_{int(round(vdd * 100))}_mv = {1e3 * trip:.3f}")
        print(f"shift_mv = {1e3 * peak_to_peak(list(trips.values())):.3f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


def point_argument(code, centre):
    """The supply point's code and centre as one argument, so that a centre such as -3.5e-05 is not
    read as an option."""
    return f"--supply-point={code},{centre!r}"


def arguments(argv=None):
    """The supply point as (code, centre in V), or None for the whole bench."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-point", metavar="CODE,CENTRE_V")
    point = parser.parse_args(argv).supply_point
    if point is None:
        return None
    code, centre = point.split(",")
    return int(code), float(centre)


if __name__ == "__main__":
    point = arguments()
    if point:
        sys.exit(supply_point(*point))
    sys.exit(main())
