#!/usr/bin/env python3
"""The converter's zero-input transition at the production code with TRACK low and with the loop running."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_trial import Environment  # noqa: E402
from converter_offset import MAX_STEP, OPTIONS, transition  # noqa: E402
from whole_converter import converter_in_step, trimmed  # noqa: E402

from cinsar.spice import SpiceError  # noqa: E402

TRIM_OUT = tuple(f"trim_out{k}" for k in range(6))
DRIVERS = tuple(f"xdut.trim_p{k}" for k in range(6))

# conversions with the loop running before the bisection starts
LEAD = 3


def converter_run(mode, code, residual):
    """One converter in this process: the transition with TRACK held low, or raised after conversion 1."""
    env = Environment()
    listing = (env.folder.parent / "trim" / "listing.txt").read_text().splitlines()
    converter, shared = converter_in_step(env, listing, MAX_STEP, OPTIONS, trim=code, saves=TRIM_OUT + DRIVERS)
    tracking = mode == "tracking"
    converter.set_track(tracking)
    for _ in range(LEAD):
        converter.decide(0.0)

    # every conversion of the bisection must run at the code in force, and with TRACK high at a probe in cycle 15
    codes = set()
    probes = set()

    def decide(differential):
        msb = converter.decide(differential)
        codes.add(converter.trim_out())
        pause = converter.pause(converter.conversion)
        probes.add(sum(converter.level(node, pause) << k for k, node in enumerate(DRIVERS)) - 32)
        return msb

    trip, wide = transition(decide, residual)
    print(f"shared_devices = {shared}")
    print(f"codes_in_force = {' '.join(f'{value:+d}' for value in sorted(codes))}")
    print(f"cycle15_drivers = {' '.join(f'{value:+d}' for value in sorted(probes))}")
    print(f"transition_mv = {1e3 * trip:.3f}")
    print(f"wide_bracket = {int(wide)}")
    print(f"conversions = {converter.conversion}")
    if codes != {code}:
        raise SystemExit(f"the code in force moved to {sorted(codes)} during the bisection at {code:+d}")


def main():
    started = time.process_time()
    env = Environment()
    code, residual, _ = trimmed(env)

    # libngspice holds one circuit per process, so each converter runs in its own, both at once
    runs = {}
    for mode in ("held", "tracking"):
        folder = env.folder / mode
        folder.mkdir(exist_ok=True)
        runs[mode] = subprocess.Popen([sys.executable, __file__, "--converter", mode, str(code), repr(residual)],
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                      env={**os.environ, "SIGNOFF_DIR": str(folder)})
    transitions = {}
    for mode, run in runs.items():
        output = run.communicate()[0]
        (env.folder / mode / "converter.log").write_text(output)
        found = re.search(r"^transition_mv = (\S+)$", output, re.M)
        if run.returncode != 0 or not found:
            raise SpiceError(f"{mode} converter failed, see {env.folder / mode / 'converter.log'}")
        transitions[mode] = float(found[1])
        for line in output.splitlines():
            if re.match(r"^(codes_in_force|cycle15_drivers|wide_bracket|conversions) = ", line):
                print(f"{mode}_{line}")

    print(f"code = {code}")
    print(f"residual_mv = {1e3 * residual:.3f}")
    print(f"held_transition_mv = {transitions['held']:.3f}")
    print(f"tracking_transition_mv = {transitions['tracking']:.3f}")
    print(f"tracking_less_held_mv = {transitions['tracking'] - transitions['held']:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--converter", nargs=3, metavar=("MODE", "CODE", "RESIDUAL"),
                        help="run one converter: held or tracking, at CODE, bisecting around RESIDUAL (V)")
    args = parser.parse_args()
    if args.converter:
        mode, code, residual = args.converter
        if mode not in ("held", "tracking"):
            sys.exit(f"unknown mode {mode}")
        sys.exit(converter_run(mode, int(code), float(residual)))
    sys.exit(main())
