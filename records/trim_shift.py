#!/usr/bin/env python3
"""Zero-input transition of the whole converter at TRIM = 0, +31 and -32, against the trim trials."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_trial import ROOT, Environment  # noqa: E402
from whole_converter import Conversions  # noqa: E402

from cinsar.measure import bisect_trip  # noqa: E402
from cinsar.spice import SpiceError  # noqa: E402

BRACKET_V = 0.2
TOLERANCE_V = 0.05e-3
CODES = (0, 31, -32)
LIMIT_V = 0.5e-3


def transitions(decide, set_trim):
    trips = {}
    for code in CODES:
        set_trim(code)
        decide(0.0)
        trips[code] = bisect_trip(decide, -BRACKET_V, BRACKET_V, TOLERANCE_V)
    return trips


def trial_trips(env):
    """Trip points of the trim trials at the same corner and sample, from trim_range in a process of its own."""
    folder = env.folder / "trials"
    folder.mkdir(exist_ok=True)
    run = subprocess.run([sys.executable, str(ROOT / "benches/trim_range.py")], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "trim_range.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SpiceError(f"trim_range failed, see {folder / 'trim_range.log'}")
    found = dict(re.findall(r"^trip_(zero|top|bottom)_mv = (\S+)$", run.stdout, re.M))
    if len(found) != 3:
        raise SpiceError(f"trim_range printed {sorted(found)} of its three trip points")
    return {0: 1e-3 * float(found["zero"]), 31: 1e-3 * float(found["top"]), -32: 1e-3 * float(found["bottom"])}


def main():
    started = time.process_time()
    env = Environment()

    converter = Conversions(env, 200e-12, "reltol=1e-4 trtol=1")
    conv = transitions(converter.decide, converter.set_trim)
    trial = trial_trips(env)

    for name, trips in (("conversion", conv), ("trial", trial)):
        for code in CODES:
            label = f"{'p' if code >= 0 else 'm'}{abs(code)}"
            print(f"{name}_trip_{label}_mv = {1e3 * trips[code]:.3f}")
    moves = {}
    for name, trips in (("conversion", conv), ("trial", trial)):
        moves[name] = (trips[31] - trips[0], trips[0] - trips[-32])
        print(f"{name}_up_mv = {1e3 * moves[name][0]:.3f}")
        print(f"{name}_down_mv = {1e3 * moves[name][1]:.3f}")
    up = moves["conversion"][0] - moves["trial"][0]
    down = moves["conversion"][1] - moves["trial"][1]
    print(f"up_difference_mv = {1e3 * up:.3f}")
    print(f"down_difference_mv = {1e3 * down:.3f}")
    print(f"within_limit = {int(abs(up) <= LIMIT_V and abs(down) <= LIMIT_V)}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
