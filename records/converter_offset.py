#!/usr/bin/env python3
"""The converter's zero-input transition with the production trim code, against the trim bench's residual."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_trial import ROOT, TRIM_MAX_STEP, ComparatorTrials, Environment, kit_cells  # noqa: E402
from trim import trim_and_residual  # noqa: E402
from trim_shift import BRACKET_V, TOLERANCE_V, Conversions  # noqa: E402

from cinsar.measure import MeasureError, bisect_trip  # noqa: E402
from cinsar.spice import SpiceError  # noqa: E402

# Same transient settings as make trim-shift
MAX_STEP = 200e-12
OPTIONS = "reltol=1e-4 trtol=1"

# The trials remember large inputs, so the bisection starts close to the trim residual.
NARROW_V = 5e-3

# Blocks that the trim trials and the converter share, as both decks name them inside their DUT
DUT = "xdut"
SHARED = ("xswp", "xswn", "xdacp", "xdacn", "xbias", "xcmp", "xlatch")

# ngspice draws the mismatch of each device in the order of the flattened deck, so one seed gives the
# converter other draws than the trials. The trials' deck places kit cells ahead of its DUT, and the
# same cells in the same order, idle on a supply of their own, put the converter's draws in step.
TRIAL_DECK = ROOT / "benches/comparator_trial.sp"


def ahead_cells(deck_text, include):
    """Idle copies of the kit cells that the trials' deck instantiates ahead of its DUT."""
    lines = ["* idle kit cells that keep the mismatch draws in step with the trim trials",
             f".include {include}", "Vahead ahead_vdd 0 {vdd}"]
    count = 0
    for line in deck_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if words[0].lower() == DUT:
            break
        if not words[-1].startswith("sky130_fd_sc_hd__"):
            continue
        inputs = len(words) - 7
        if inputs < 1:
            raise DrawError(f"kit cell with too few pins in the trials' deck: {line}")
        nets = ["0"] * inputs + ["0", "0", "ahead_vdd", "ahead_vdd", f"ahead{count}"]
        lines.append(f"Xahead{count} {' '.join(nets)} {words[-1]}")
        count += 1
    else:
        raise DrawError(f"the trials' deck has no {DUT} instance")
    if count == 0:
        raise DrawError("no kit cells found ahead of the DUT in the trials' deck")
    return "\n".join(lines) + "\n"


class DrawError(RuntimeError):
    pass


def listing(spice):
    """The flattened deck as ngspice holds it, after every parameter was evaluated."""
    start = len(spice.lines)
    spice.command("listing expand")
    return spice.lines[start:]


def drawn_values(lines, prefix=""):
    """Parameters of each element and each non-MOS model of the shared blocks, keyed by name below prefix.

    The kit puts a MOSFET's mismatch into the instance's delvto, a MIM capacitor's into its value and
    a poly resistor's into its model's rsh. MOS model cards are left out because they carry no draw
    and ngspice cuts listed lines at about 4 kB.
    """
    values = {}
    for line in lines:
        found = re.match(r"^\s*\d+\s*:\s*(\S+)\s+(\S+)(?:\s+(\S+))?", line)
        if not found:
            continue
        first, second, third = found.groups()
        if first == ".model":
            if third in ("nmos", "pmos"):
                continue
            kind, name = "model", second
        elif re.match(r"^[a-z]\.", first):
            kind, name = first[0], first[2:]
        else:
            continue
        if not name.startswith(prefix) or re.split(r"[.:]", name[len(prefix):])[0] not in SHARED:
            continue

        key = (kind, name[len(prefix):])
        if key in values:
            raise DrawError(f"{kind} {key[1]} is listed twice")
        values[key] = tuple(re.findall(r"(\w+)=\s*(\S+)", line))
    return values


def same_draw(trials, converter):
    """Raise DrawError unless both listings hold the same shared devices with the same parameters."""
    if not trials:
        raise DrawError("the trials' listing holds none of the shared blocks")
    missing = sorted(set(trials) ^ set(converter))
    if missing:
        raise DrawError(f"{len(missing)} devices are in one deck only, first {missing[0]}")
    differ = sorted(key for key in trials if trials[key] != converter[key])
    if differ:
        raise DrawError(f"{len(differ)} of {len(trials)} shared devices drew other values, first {differ[0]}")
    return len(trials)


def search_trim():
    """Trim search and residual exactly as the trim bench runs them.

    It runs in a process of its own because libngspice holds one circuit per process.
    """
    env = Environment()
    trials = ComparatorTrials(env, max_step=TRIM_MAX_STEP)
    code, residual = trim_and_residual(trials)
    (env.folder / "listing.txt").write_text("\n".join(listing(trials.spice)) + "\n")
    print(f"code = {code}")
    print(f"residual_v = {residual!r}")
    print(f"trials = {trials.trials}")


def trimmed(env):
    folder = env.folder / "trim"
    folder.mkdir(exist_ok=True)
    run = subprocess.run([sys.executable, __file__, "--trim"], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    code = re.search(r"^code = (-?\d+)$", run.stdout, re.M)
    residual = re.search(r"^residual_v = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or not code or not residual:
        raise SpiceError(f"trim search failed, see {folder / 'trim.log'}")
    return int(code[1]), float(residual[1]), (folder / "listing.txt").read_text().splitlines()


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

    cells = env.folder / "ahead_cells.spice"
    cells.write_text(kit_cells(["sky130_fd_sc_hd__and2_2"]))
    converter = Conversions(env, MAX_STEP, OPTIONS, ahead=ahead_cells(TRIAL_DECK.read_text(), cells))
    shared = same_draw(drawn_values(trial_listing, f"{DUT}."), drawn_values(listing(converter.spice), f"{DUT}."))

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
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", action="store_true", help="run the trim search alone")
    if parser.parse_args().trim:
        sys.exit(search_trim())
    sys.exit(main())
