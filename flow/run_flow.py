#!/usr/bin/env python3
"""Runs the controller through the stock ORFS flow, with every output under build/flow."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--keep", action="store_true", help="reuse the stages already in build/flow")
    parser.add_argument("target", nargs="?", default="finish")
    args = parser.parse_args()

    if not args.keep and WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True, exist_ok=True)

    # make runs from build/flow, because some stages leave files in their working folder. A calling make's flags are
    # dropped, so that its jobs and variables don't reach ORFS.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["FLOW_HOME"] = str(FLOW_HOME)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", args.target]

    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    summary = f"flow {args.target}: exit {status}, wall {wall:.0f} s, CPU {cpu:.0f} s\n"
    (WORK / "flow_time.txt").write_text(summary)
    sys.stderr.write(summary)
    if status:
        sys.stderr.write(f"see {WORK / 'flow.log'}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
