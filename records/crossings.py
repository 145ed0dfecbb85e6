#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""
import argparse
import json
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
LOCKED = "signoff/cinsar.toml"
EXTRA = "records/crossings.toml"

# convert goes first, because it is the longest run
BENCHES = ["convert", "trim_range", "decision", "bootstrap_switch", "headroom", "noise"]
SKEW_BENCHES = ["array_kick"]

# name, conditions, configuration, corner, --at, benches
# Supply and temperature crossings move a locked corner with --at. The passives crossings and the
# process skews need corners of their own, which only records/crossings.toml adds. The skews run
# only array_kick, because the array drivers match an lvt PMOS against an NMOS.
CROSSINGS = [
    ("ss_cold", "ss, 1.62 V, -40 C", LOCKED, "ss_cold", None, BENCHES),
    ("ff_low_supply", "ff, 1.62 V, 85 C", LOCKED, "ff_hot", "vdd=1.62", BENCHES),
    ("ff_cold", "ff, 1.98 V, -40 C", LOCKED, "ff_hot", "temp=-40", BENCHES),
    ("ff_passives_high", "ff, res and cap high, 1.8 V, 27 C", EXTRA, "ff_passives_high", None, BENCHES),
    ("ss_passives_low", "ss, res and cap low, 1.8 V, 27 C", EXTRA, "ss_passives_low", None, BENCHES),
    ("sf", "sf, 1.8 V, 27 C", EXTRA, "sf", None, SKEW_BENCHES),
    ("fs", "fs, 1.8 V, 27 C", EXTRA, "fs", None, SKEW_BENCHES),
]

FIGURES = [
    ("bootstrap_switch", "vpair_max_v", "V"),
    ("bootstrap_switch", "ron_ohm", "ohm"),
    ("bootstrap_switch", "ron_max_ohm", "ohm"),
    ("headroom", "headroom_saturated_v", "V"),
    ("noise", "noise_est_mv", "mV"),
    ("decision", "t_dec_ns", "ns"),
    ("decision", "hold_errors", ""),
    ("trim_range", "up_mv", "mV"),
    ("trim_range", "down_mv", "mV"),
    ("convert", "code_error_lsb", "LSB"),
    ("array_kick", "kick_p_vref_mv", "mV"),
    ("array_kick", "kick_n_vref_mv", "mV"),
]

# Ron has no row, so the architecture's budget is shown beside it.
BUDGETS = {"ron_ohm": "budget: under 100 ohm", "ron_max_ohm": "budget: under 100 ohm"}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+)")


def rows_by_figure():
    limits = tomllib.loads((ROOT / "signoff/cinsar.limits.toml").read_text())
    project = tomllib.loads((ROOT / LOCKED).read_text())
    found = {}
    for spec in limits.get("spec", []) + project.get("spec", []):
        found.setdefault(spec["figure"], []).append(spec)
    return found


def simulate(crossing, benches):
    name, _, config, corner, at, _ = crossing
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(OUT / name)]
    if at:
        command += ["--at", at]
    log = OUT / f"{name}.log"
    with log.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, check=False)
    return log


def read_figures(name, bench):
    figures = {}
    for folder in sorted((OUT / name / "spec" / bench).glob("*")):
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = PRINTED.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))
    return figures


def read_row_states(log):
    states = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ROW_LINE.match(line)
        if match:
            states[match.group(1)] = match.group(2).strip()
    return states


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = f"{spec['name']}, " + " and ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    if "corners" in spec:
        text += f" (set at {', '.join(spec['corners'])})"
    return text


def cell(value, specs, states):
    if value is None:
        return "no value"
    text = f"{value:.4g}"
    missed = [spec["name"] for spec in specs
              if states.get(spec["name"], "").startswith("missed") and not spec.get("stretch")]
    if missed:
        text += " missed" if len(specs) == 1 else f" missed ({', '.join(missed)})"
    return text


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "model", "rtl", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to the design" if changed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="crossings simulated at once")
    parser.add_argument("--benches", nargs="+", default=BENCHES + SKEW_BENCHES,
                        choices=BENCHES + SKEW_BENCHES,
                        help="each crossing runs those of its own benches that are named")
    parser.add_argument("--crossings", nargs="+", default=[crossing[0] for crossing in CROSSINGS],
                        choices=[crossing[0] for crossing in CROSSINGS])
    parser.add_argument("--table-only", action="store_true",
                        help="write the table again from the last run's folders")
    args = parser.parse_args()

    # The commit is taken before the runs, because the tree may move while they go on.
    OUT.mkdir(parents=True, exist_ok=True)
    record = OUT / "run.json"
    if args.table_only:
        if not record.exists():
            raise SystemExit(f"no run to tabulate: {record} is missing")
        run = json.loads(record.read_text())
    else:
        # signoff simulates the comparator from its extraction when its layout is built (make layout)
        drawn = (ROOT / "build/gds/comparator.gds").exists()
        source = "extracted comparator, other blocks schematic" if drawn else "schematic"
        plan = {crossing[0]: [bench for bench in args.benches if bench in crossing[5]]
                for crossing in CROSSINGS if crossing[0] in args.crossings}
        plan = {name: benches for name, benches in plan.items() if benches}
        if not plan:
            raise SystemExit("no crossing runs any of the benches named")
        run = {"commit": commit(), "plan": plan, "source": source}
        start = time.time()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda crossing: simulate(crossing, plan[crossing[0]]),
                          [crossing for crossing in CROSSINGS if crossing[0] in plan]))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        run["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
        run["wall_minutes"] = (time.time() - start) / 60
        record.write_text(json.dumps(run, indent=1) + "\n")
    # runs recorded before the skews hold one list of benches for every crossing
    plan = run.get("plan") or {crossing[0]: run["benches"] for crossing in CROSSINGS[:5]}
    crossings = [crossing for crossing in CROSSINGS if crossing[0] in plan]
    benches = {bench for names in plan.values() for bench in names}

    # figures and signoff's verdict on each row, per crossing
    specs = rows_by_figure()
    states = [read_row_states(OUT / f"{crossing[0]}.log") for crossing in crossings]
    lines = [
        f"Crossings on commit {run['commit']}, {run.get('source', 'schematic')}, from `make crossings` "
        f"({run['cpu_minutes']:.1f} CPU minutes, {run['wall_minutes']:.1f} minutes wall).",
        "",
        "| Figure | Row | " + " | ".join(crossing[1] for crossing in crossings) + " |",
        "|---|---|" + "---|" * len(crossings),
    ]
    missing = []
    for bench, figure, unit in FIGURES:
        if bench not in benches:
            continue
        figure_specs = specs.get(f"{bench}.{figure}", [])
        row = "; ".join(limit_text(spec) for spec in figure_specs) or BUDGETS.get(figure, "")
        values = []
        for crossing, crossing_states in zip(crossings, states):
            if bench not in plan[crossing[0]]:
                values.append("not run")
                continue
            value = read_figures(crossing[0], bench).get(figure)
            if value is None:
                missing.append(f"{bench}.{figure} at {crossing[1]}")
            values.append(cell(value, figure_specs, crossing_states))
        label = f"{bench}.{figure}" + (f" ({unit})" if unit else "")
        lines.append(f"| {label} | {row} | " + " | ".join(values) + " |")

    # mean trim step over the 63 steps from code -32 to +31
    if "trim_range" in benches:
        steps = []
        for crossing in crossings:
            if "trim_range" not in plan[crossing[0]]:
                steps.append("not run")
                continue
            figures = read_figures(crossing[0], "trim_range")
            if "up_mv" in figures and "down_mv" in figures:
                steps.append(f"{(figures['up_mv'] + figures['down_mv']) / 63:.3f}")
            else:
                steps.append("no value")
        lines.append("| trim step, mean of 63 (mV) | | " + " | ".join(steps) + " |")

    table = "\n".join(lines) + "\n"
    (OUT / "crossings.md").write_text(table)
    print(table)
    if missing:
        print("no value for: " + ", ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
