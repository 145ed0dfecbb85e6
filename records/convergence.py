#!/usr/bin/env python3
"""Trip points of the trim trials under their CI settings, half the maximum step and a tenth of reltol."""
import argparse
import json
import os
import re
import sys
import time
from multiprocessing import get_context
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comparator_trial  # noqa: E402
import sample_run  # noqa: E402

RUN = sample_run.ROOT / "build/convergence"
WORKERS = 2
LIMIT_MV = 0.05
DEFAULT_RELTOL = 1e-3


def reltol_of(options):
    found = re.search(r"\breltol\s*=\s*([0-9.eE+-]+)", options)
    return float(found[1]) if found else DEFAULT_RELTOL


def settings():
    step, options = comparator_trial.TRIM_MAX_STEP, comparator_trial.OPTIONS
    tighter = re.sub(r"\s*\breltol\s*=\s*\S+", "", options) + f" reltol={reltol_of(options) / 10:g}"
    return {
        "ci": (step, options),
        "half_step": (step / 2, options),
        "tenth_reltol": (step, tighter.strip()),
    }


def parse_setting(text):
    """NAME=STEP[:OPTIONS], for trying a setting by hand."""
    name, rest = text.split("=", 1)
    step, _, options = rest.partition(":")
    return name, (float(step), options)


def run_one(job):
    name, (step, options), corner, seed, kind = job
    folder = RUN / name / f"{corner}_{seed}" / kind
    sample_run.prepare(folder, corner, seed)
    from trim import trim_and_residual
    from trim_range import range_trips

    started = time.process_time()
    trials = comparator_trial.ComparatorTrials(comparator_trial.Environment(), max_step=step, options=options)
    if kind == "trim":
        code, residual = trim_and_residual(trials)
        figures = {"code": code, "residual_mv": 1e3 * residual}
    else:
        figures = {f"trip_{code}_mv": 1e3 * trip for code, trip in range_trips(trials).items()}
    figures |= {"trials": trials.trials, "cpu_s": time.process_time() - started}
    return name, seed, kind, figures


def table(results, names, seeds):
    columns = ["trip_0_mv", "trip_31_mv", "trip_-32_mv", "residual_mv"]
    reference = names[0]
    lines = []
    header = f"{'sample':>6} {'setting':<14}" + "".join(f"{column[:-3]:>12}" for column in columns) + f"{'code':>6}"
    lines.append(header)
    worst = {name: 0.0 for name in names[1:]}
    for seed in seeds:
        for name in names:
            figures = results[name][seed]
            row = f"{seed:>6} {name:<14}"
            for column in columns:
                value = figures[column]
                if name == reference:
                    row += f"{value:12.3f}"
                    continue
                moved = value - results[reference][seed][column]
                if column == "residual_mv" and figures["code"] != results[reference][seed]["code"]:
                    row += f"{'(code)':>12}"
                    continue
                worst[name] = max(worst[name], abs(moved))
                row += f"{moved:+12.3f}"
            lines.append(row + f"{figures['code']:>6}")
    lines.append("")
    lines.append(f"{'setting':<14}{'worst move (mV)':>16}{'trim cpu s':>12}{'range cpu s':>12}{'trim trials':>12}")
    for name in names:
        trim_cpu = sum(results[name][seed]["trim_cpu_s"] for seed in seeds) / len(seeds)
        range_cpu = sum(results[name][seed]["range_cpu_s"] for seed in seeds) / len(seeds)
        trials = sum(results[name][seed]["trim_trials"] for seed in seeds) / len(seeds)
        moved = "reference" if name == reference else f"{worst[name]:.3f}"
        lines.append(f"{name:<14}{moved:>16}{trim_cpu:12.1f}{range_cpu:12.1f}{trials:12.1f}")
    verdict = all(value <= LIMIT_MV for value in worst.values())
    lines.append("")
    lines.append(f"converged to {LIMIT_MV} mV: {'yes' if verdict else 'no'}")
    return "\n".join(lines), verdict


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--samples", default="1-8", help="signoff's sample numbers, as 1-8 or 3,5")
    parser.add_argument("--try", dest="tried", action="append", default=[], metavar="NAME=STEP[:OPTIONS]",
                        help="compare this setting in place of the derived ones; the first is the reference")
    args = parser.parse_args()
    seeds = []
    for part in args.samples.split(","):
        first, _, last = part.partition("-")
        seeds += list(range(int(first), int(last or first) + 1))
    chosen = dict(map(parse_setting, args.tried)) if args.tried else settings()

    jobs = [(name, setting, args.corner, seed, kind)
            for kind in ("trim", "range") for seed in seeds for name, setting in chosen.items()]
    results = {name: {seed: {} for seed in seeds} for name in chosen}
    with get_context("fork").Pool(WORKERS, maxtasksperchild=1) as pool:
        for name, seed, kind, figures in pool.imap_unordered(run_one, jobs):
            for key, value in figures.items():
                key = f"{kind}_{key}" if key in ("cpu_s", "trials") else key
                results[name][seed][key] = value
            print(f"{name} sample {seed} {kind}: " + ", ".join(f"{k} {v:.3f}" if isinstance(v, float) else f"{k} {v}"
                                                               for k, v in figures.items()), flush=True)

    RUN.mkdir(parents=True, exist_ok=True)
    record = {"corner": args.corner, "settings": {name: list(value) for name, value in chosen.items()},
              "results": results}
    (RUN / "results.json").write_text(json.dumps(record, indent=1))
    text, verdict = table(results, list(chosen), seeds)
    (RUN / "table.txt").write_text(text + "\n")
    print()
    print(f"{args.corner}, samples {args.samples}; moves against {list(chosen)[0]}")
    print(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
