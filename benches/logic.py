#!/usr/bin/env python3
"""Logic bench: the controller's reset test in Icarus."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "logic_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_reset", "-o", str(image),
                    str(ROOT / "rtl/cinsar_logic.sv"), str(ROOT / "benches/logic_reset.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    if len(lines) != 1:
        raise SystemExit("reset test printed no result:\n" + run.stdout + run.stderr)
    print(lines[0])


if __name__ == "__main__":
    sys.exit(main())
