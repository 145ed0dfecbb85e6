#!/usr/bin/env python3
"""Flow bench: the controller through ORFS, with slack, route violations and power from the flow's reports."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "cinsar_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "cinsar_logic" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_report(path):
    if not Path(path).is_file():
        raise ReportError(f"{path} is missing")
    return Path(path).read_text()


def section(text, title):
    parts = re.split(r"^== (.+)$", text, flags=re.MULTILINE)
    found = [body for name, body in zip(parts[1::2], parts[2::2]) if name.strip() == title]
    if len(found) != 1:
        raise ReportError(f"section '{title}' appears {len(found)} times")
    return found[0]


def worst_slack(text, title):
    """Least slack over the path groups of one report_checks -format slack_only section."""
    body = section(text, title)
    lines = [line for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError(f"section '{title}' is no slack table")
    slacks = []
    for line in lines[2:]:
        match = re.fullmatch(r"\s*(\S.*?)\s+(-?\d+\.\d+)\s*", line)
        if not match:
            raise ReportError(f"section '{title}' has an unreadable line: {line!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def total_power(text, title):
    """Total power in watts from one report_power section."""
    body = section(text, title)
    totals = [line.split() for line in body.splitlines() if line.startswith("Total ")]
    if len(totals) != 1 or len(totals[0]) != 6:
        raise ReportError(f"section '{title}' has no single Total row")
    try:
        watts = float(totals[0][4])
    except ValueError:
        raise ReportError(f"section '{title}' has an unreadable total: {totals[0][4]!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise ReportError(f"section '{title}' gives a total power of {watts}")
    return watts


def route_violations(metrics_text, drc_text):
    """The detailed router's final count, which must agree with the markers in its DRC report."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("the route metrics hold no detailedroute__route__drc_errors") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"the route metrics give {count!r} violations")
    markers = len(re.findall(r"^\s*violation type", drc_text, flags=re.MULTILINE))
    if markers != count:
        raise ReportError(f"the DRC report lists {markers} violations and the metrics {count}")
    return count


def figures(figures_text, metrics_text, drc_text):
    return {
        "setup_slack_ns": min(worst_slack(figures_text, f"setup {corner}") for corner in CORNERS),
        "hold_slack_ns": min(worst_slack(figures_text, f"hold {corner}") for corner in CORNERS),
        "route_violations": route_violations(metrics_text, drc_text),
        "logic_power_uw": 1e6 * max(total_power(figures_text, f"power {corner}") for corner in CORNERS),
    }


def main():
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], cwd=ROOT)
    if run.returncode:
        raise SystemExit(f"the flow failed (exit {run.returncode}), see {WORK / 'flow.log'}")
    try:
        result = figures(read_report(REPORTS / "6_cinsar_figures.rpt"), read_report(LOGS / "5_2_route.json"),
                         read_report(REPORTS / "5_route_drc.rpt"))
    except ReportError as error:
        raise SystemExit(f"flow reports: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
