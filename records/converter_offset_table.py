#!/usr/bin/env python3
"""Table of make converter-offset: per sample and the worst difference of each corner."""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("code", "residual_mv", "transition_mv", "difference_mv", "wide_bracket", "cpu_s")
FINDING_MV = 0.3


class RecordError(ValueError):
    pass


def read_run(text):
    """The figures that one run of the bench printed, each exactly once."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name not in FIGURES:
            continue
        if name in figures:
            raise RecordError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise RecordError(f"{name} = {value} is not finite")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError("no " + ", ".join(missing))
    return figures


def worst_differences(rows):
    """For each corner, the (sample, difference) whose difference is largest in magnitude.

    rows are (corner, sample, difference) in any order. A tie goes to the lower sample.
    """
    worst = {}
    seen = set()
    for corner, sample, difference in rows:
        if not isinstance(corner, str) or not corner:
            raise RecordError(f"corner {corner!r} is not a name")
        if isinstance(sample, bool) or not isinstance(sample, int):
            raise RecordError(f"sample {sample!r} of {corner} is not a whole number")
        if isinstance(difference, bool) or not isinstance(difference, (int, float)) or not math.isfinite(difference):
            raise RecordError(f"difference {difference!r} of {corner} sample {sample} is not a finite number")
        if (corner, sample) in seen:
            raise RecordError(f"{corner} sample {sample} appears twice")
        seen.add((corner, sample))

        held = worst.get(corner)
        if held is None or (abs(difference), -sample) > (abs(held[1]), -held[0]):
            worst[corner] = (sample, float(difference))
    if not worst:
        raise RecordError("no samples")
    return worst


def collect(folder, corners, samples):
    runs = {}
    for corner in corners:
        for sample in range(1, samples + 1):
            log = folder / "spec/converter_offset" / f"{corner}_sample_{sample}" / "command.log"
            if not log.exists():
                raise RecordError(f"{log} is missing")
            try:
                runs[corner, sample] = read_run(log.read_text())
            except RecordError as error:
                raise RecordError(f"{log}: {error}") from None
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", required=True, help="corners, comma-separated")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    try:
        runs = collect(args.folder, corners, args.samples)
        worst = worst_differences((corner, sample, run["difference_mv"]) for (corner, sample), run in runs.items())
    except RecordError as error:
        print(f"converter-offset: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<8} {'sample':>6} {'code':>5} {'residual_mv':>12} {'transition_mv':>14} {'difference_mv':>14}")
    for (corner, sample), run in runs.items():
        mark = f"  above {FINDING_MV} mV" if abs(run["difference_mv"]) > FINDING_MV else ""
        mark += "  wide bracket" if run["wide_bracket"] else ""
        print(f"{corner:<8} {sample:>6} {int(run['code']):>5} {run['residual_mv']:>12.3f} "
              f"{run['transition_mv']:>14.3f} {run['difference_mv']:>14.3f}{mark}")
    print()
    findings = 0
    for corner in corners:
        sample, difference = worst[corner]
        cpu = sum(run["cpu_s"] for (where, _), run in runs.items() if where == corner)
        print(f"{corner}: worst difference {difference:+.3f} mV at sample {sample}, {cpu / 60:.0f} CPU minutes")
        findings += sum(abs(run["difference_mv"]) > FINDING_MV for (where, _), run in runs.items() if where == corner)
    print(f"differences above {FINDING_MV} mV: {findings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
