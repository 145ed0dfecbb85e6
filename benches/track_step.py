#!/usr/bin/env python3
"""Tracking mode on the whole converter: TRIM two codes off the production search's, then TRACK raised."""
import argparse
import resource
import sys
import time

from comparator_trial import Environment
from whole_converter import converter_in_step, trimmed

# Same transient settings as make converter-offset
MAX_STEP = 200e-12
OPTIONS = "reltol=1e-4 trtol=1"

STEP = 2
LIMIT = 12
TRIM_OUT = tuple(f"trim_out{k}" for k in range(6))
DRIVERS = tuple(f"xdut.trim_p{k}" for k in range(6))
DECIDED = 5e-9


def start_code(code, below):
    """TRIM two codes off the search's code, on the side where the six pins do not wrap."""
    if below:
        return code - STEP if code - STEP >= -32 else code + STEP
    return code + STEP if code + STEP <= 31 else code - STEP


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--below", action="store_true", help="start two codes below the search's code")
    below = parser.parse_args().below

    started = time.process_time()
    env = Environment()
    code, residual, trial_listing = trimmed(env)
    start = start_code(code, below)
    converter, shared = converter_in_step(env, trial_listing, MAX_STEP, OPTIONS, trim=start,
                                          saves=TRIM_OUT + DRIVERS + ("xdut.cmp",))
    print(f"shared_devices = {shared}")
    print(f"search_code = {code}")
    print(f"residual_mv = {1e3 * residual:.3f}")
    print(f"start_code = {start}")

    # The drivers hold the probe in cycle 15 while the loop runs, and the code in force otherwise. The
    # latch holds the shorted decision from 2.5 ns after the pause until the next conversion's cycle 4.
    def report():
        pause = converter.pause(converter.conversion)
        drivers = sum(converter.level(node, pause) << k for k, node in enumerate(DRIVERS)) - 32
        out = converter.trim_out()
        converter.run_to(pause + DECIDED)
        decision = converter.level("xdut.cmp", pause + DECIDED)
        print(f"conversion {converter.conversion}: TRIM_OUT {out:+d}, cycle-15 drivers {drivers:+d}, "
              f"shorted decision {decision}")
        return out, drivers

    # TRACK rises in cycle 15 and passes two synchroniser flops, so the next conversion's cycle-2 load
    # is the first to see it.
    converter.set_track(True)
    first = converter.conversion + 1
    out, drivers = report()
    if out != start or drivers != start:
        raise SystemExit(f"TRIM_OUT {out:+d} and drivers {drivers:+d} before TRACK, expected {start:+d}")

    count = None
    while converter.conversion < first + LIMIT - 1:
        converter.decide(0.0)
        out, drivers = report()
        if converter.conversion == first and abs(drivers - out) != 1 and out not in (-32, 31):
            raise SystemExit(f"conversion {first} probes {drivers:+d} at TRIM_OUT {out:+d}: the loop did not start")
        if abs(out - code) <= 1:
            count = converter.conversion - first + 1
            break
    if count is None:
        count = LIMIT + 1
        print(f"TRIM_OUT not within 1 of {code:+d} in conversions {first} to {converter.conversion}")

    print(f"first_tracking_conversion = {first}")
    print(f"track_step_conversions = {count}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
