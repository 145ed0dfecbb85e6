#!/usr/bin/env python3
"""Trip point at every trim code for a few mismatch samples, with each step split into its mean and its error."""
import argparse
import json
import math
import os
import sys
import time
from multiprocessing import get_context
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comparator_trial  # noqa: E402
import sample_run  # noqa: E402

from cinsar.measure import MeasureError, bisect_trip  # noqa: E402
from cinsar.trim import TRIM_MAX, TRIM_MIN, TrimSearch  # noqa: E402

RUN = sample_run.ROOT / "build/trim_transfer"
DATA = RUN / "transfer.json"
EXTRACTED = sample_run.ROOT / "build/extracted/comparator.spice"
WORKERS = 2
TOLERANCE_V = 0.05e-3
WIDE_V = 0.2
BRACKET_V = (-1e-3, 3e-3)
RESIDUAL_LIMIT_MV = 1.5

# The failed ones are the samples outside the trimmed_offset limit in the CI run before the trim
# redesign (doc/trim_redesign.rst), by signoff's sample number (the seed). Every other sample passed
# there. The same samples are measured on the redesigned comparator, so that the two transfers of a
# sample compare. Seed None is the corner without mismatch.
SAMPLES = [
    ("ff_hot", 35, "failed"),
    ("ff_hot", 1, "passed"),
    ("ff_hot", 2, "passed"),
    ("ss_hot", 28, "failed"),
    ("ss_hot", 19, "failed"),
    ("ss_hot", 1, "passed"),
    ("ff_hot", None, "nominal"),
    ("ss_hot", None, "nominal"),
]


def measure(job):
    corner, seed, _ = job
    sample_run.prepare(RUN / f"{corner}_{seed or 'nominal'}", corner, seed)
    started = time.process_time()
    trials = comparator_trial.ComparatorTrials(comparator_trial.Environment(), max_step=comparator_trial.TRIM_MAX_STEP)
    trips = []
    for code in range(TRIM_MIN, TRIM_MAX + 1):
        trials.set_trim(code)
        trials.decide(0.0)

        # each code starts from the one below, since the transfer rises by about one step a code
        if trips:
            try:
                trip = bisect_trip(trials.decide, trips[-1] + BRACKET_V[0], trips[-1] + BRACKET_V[1], TOLERANCE_V)
            except MeasureError:
                trip = bisect_trip(trials.decide, -WIDE_V, WIDE_V, TOLERANCE_V)
        else:
            trip = bisect_trip(trials.decide, -WIDE_V, WIDE_V, TOLERANCE_V)
        trips.append(trip)
    source = "extracted comparator" if EXTRACTED.exists() else "schematic"
    return {"corner": corner, "seed": seed, "ci": job[2], "source": source, "trips_mv": [1e3 * trip for trip in trips],
            "trials": trials.trials, "cpu_s": time.process_time() - started}


def units_switched(code):
    """Units that change state on each side going from code to code + 1: the carry's groups."""
    u = code - TRIM_MIN
    carry = (u ^ (u + 1)).bit_length() - 1
    return 2 ** (carry + 1) - 1, carry


def searched(trips_mv):
    """The code that a noiseless production search keeps on this transfer, and its residual."""
    search = TrimSearch(1)
    while not search.done:
        code = search.next_code()
        search.record(int(trips_mv[code - TRIM_MIN] < 0))
    code = search.result.code
    return code, trips_mv[code - TRIM_MIN]


def analyse(run, nominal=None):
    """Each step less its nominal part: the mean step, or the nominal transfer's step scaled to this mean."""
    trips = run["trips_mv"]
    steps = [high - low for low, high in zip(trips, trips[1:])]
    mean = (trips[-1] - trips[0]) / len(steps)
    unit = mean / 2
    if nominal:
        reference = analyse(nominal)
        errors = [step - expected * mean / reference["mean"] for step, expected in zip(steps, reference["steps"])]
    else:
        errors = [step - mean for step in steps]
    switched = [units_switched(code) for code in range(TRIM_MIN, TRIM_MAX)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    code, residual = searched(trips)
    return {
        "steps": steps, "mean": mean, "unit": unit, "errors": errors, "switched": switched,
        "worst_code": worst + TRIM_MIN, "worst_error": errors[worst],
        "search_code": code, "residual": residual,
    }


def sigma_table(name, figures):
    print(f"{name:<26}{'carry':>6}{'units':>7}{'steps':>7}{'rms error':>11}{'unit sigma %':>14}")
    weighted, counted = 0.0, 0
    for carry in range(6):
        squares, units, count = 0.0, 0, 0
        for one in figures:
            for error, (per_side, group) in zip(one["errors"], one["switched"]):
                if group == carry:
                    squares += (error / one["unit"]) ** 2
                    units += 2 * per_side
                    count += 1
        weighted += squares
        counted += units
        rms = math.sqrt(squares / count) * sum(one["unit"] for one in figures) / len(figures)
        print(f"{'':<26}{carry:>6}{2 * (2 ** (carry + 1) - 1):>7}{count:>7}{rms:11.3f}{100 * math.sqrt(squares / units):14.2f}")
    print(f"{'':<26}{'all':>6}{'':>7}{'':>7}{'':>11}{100 * math.sqrt(weighted / counted):14.2f}")


def report(record):
    runs = record["runs"]
    nominals = {run["corner"]: run for run in runs if run["seed"] is None}
    print(f"trip points at 64 codes, settings {record['settings']}")
    print()
    print(f"{'corner':<8}{'sample':>8}{'in CI':>8}{'mean step':>11}{'min step':>10}{'max step':>10}"
          f"{'worst error':>13}{'at':>5}{'code':>6}{'residual':>10}{'cpu s':>8}")
    for run in runs:
        figures = analyse(run)
        print(f"{run['corner']:<8}{str(run['seed'] or '-'):>8}{run['ci']:>8}{figures['mean']:11.3f}"
              f"{min(figures['steps']):10.3f}{max(figures['steps']):10.3f}{figures['worst_error']:+13.3f}"
              f"{figures['worst_code']:>5}{figures['search_code']:>6}{figures['residual']:10.3f}{run['cpu_s']:8.0f}")

    # unit mismatch, pooled over every step of the mismatch samples at a corner
    print()
    print("step error by carry (mV rms) and the unit sigma that it implies")
    for corner in dict.fromkeys(run["corner"] for run in runs):
        samples = [run for run in runs if run["corner"] == corner and run["seed"] is not None]
        sigma_table(f"{corner}, against mean step", [analyse(run) for run in samples])
        if corner in nominals:
            sigma_table(f"{corner}, against nominal", [analyse(run, nominals[corner]) for run in samples])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", action="store_true", help="only print the figures of the last run")
    parser.add_argument("--only", action="append", default=[], metavar="CORNER:SAMPLE",
                        help="run these (SAMPLE a number or nominal) and keep the other runs of the last data")
    args = parser.parse_args()
    if not args.report:
        wanted = {(corner, None if seed == "nominal" else int(seed))
                  for corner, seed in (one.split(":") for one in args.only)}
        jobs = [job for job in SAMPLES if not wanted or job[:2] in wanted]
        kept = json.loads(DATA.read_text())["runs"] if wanted and DATA.exists() else []
        runs = [run for run in kept if (run["corner"], run["seed"]) not in wanted]
        with get_context("fork").Pool(WORKERS, maxtasksperchild=1) as pool:
            for run in pool.imap_unordered(measure, jobs):
                print(f"{run['corner']} sample {run['seed'] or 'nominal'}: {run['trials']} trials, "
                      f"{run['cpu_s']:.0f} cpu s", flush=True)
                runs.append(run)
        order = {(corner, seed): index for index, (corner, seed, _) in enumerate(SAMPLES)}
        runs.sort(key=lambda run: order[(run["corner"], run["seed"])])
        settings = {"max_step": comparator_trial.TRIM_MAX_STEP, "options": comparator_trial.OPTIONS}
        RUN.mkdir(parents=True, exist_ok=True)
        DATA.write_text(json.dumps({"settings": settings, "runs": runs}, indent=1))
    report(json.loads(DATA.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
