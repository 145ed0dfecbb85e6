#!/usr/bin/env python3
"""The converter's zero-input transition with the production trim code, against the trim bench's residual."""
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_trial import Environment  # noqa: E402
from trim_shift import BRACKET_V, TOLERANCE_V  # noqa: E402
from whole_converter import converter_in_step, trimmed  # noqa: E402

from cinsar.measure import MeasureError, bisect_trip  # noqa: E402

# Same transient settings as make trim-shift
MAX_STEP = 200e-12
OPTIONS = "reltol=1e-4 trtol=1"

# The trials remember large inputs, so the bisection starts close to the trim residual.
NARROW_V = 5e-3


def transition(decide, centre):
    """Input where DOUT[9] turns to 1, and whether the narrow bracket missed it."""
    try:
        return bisect_trip(decide, centre - NARROW_V, centre + NARROW_V, TOLERANCE_V), False
    except MeasureError:
        return bisect_trip(decide, -BRACKET_V, BRACKET_V, TOLERANCE_V), True


def main():
    started = time.process_time()
    env = Environment()
    code, residual, trial_listing = trimmed(env)
    converter, shared = converter_in_step(env, trial_listing, MAX_STEP, OPTIONS)

    # the first conversion after the write may still carry the previous code
    converter.set_trim(code)
    converter.decide(0.0)
    trip, wide = transition(converter.decide, residual)

    print(f"shared_devices = {shared}")
    print(f"code = {code}")
    print(f"residual_mv = {1e3 * residual:.3f}")
    print(f"transition_mv = {1e3 * trip:.3f}")
    print(f"difference_mv = {1e3 * (trip - residual):.3f}")
    print(f"wide_bracket = {int(wide)}")
    print(f"conversions = {converter.conversion}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
