"""Block runs that set the real-number model's parameters."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from comparator_trial import KIT_CELLS, ROOT, ComparatorTrials, kit_cells
from switch_hd import switch_distortion

from cinsar.measure import MeasureError, bisect_trip
from cinsar.trim import run_trim
from model.run import BITS, ArrayCapacitors, ModelParameters

COMMON_MODES = (0.6, 0.3, 0.15, 0.0)

# trip search against common mode
TRIP_TOLERANCE_V = 0.2e-3
NEAR_V = 10e-3
WIDE_V = 0.12


class BlockError(RuntimeError):
    pass


# Capacitors of the sample's own draw

UNIT = re.compile(r"^(Xc(\d+)_\d+|Xu(\d+)_\d+|Xcd)\s", re.M)
CAP_LINE = re.compile(r"^(@c\.\S+\[capacitance\])\s*=\s*(\S+)", re.I)


def units():
    """(kind, bit, instance) of every unit in the committed cdac netlist, kind 'down', 'up' or 'fixed'."""
    found = []
    for match in UNIT.finditer((ROOT / "cells/cdac.spice").read_text()):
        name = match[1].lower()
        if match[2] is not None:
            found.append(("down", int(match[2]), name))
        elif match[3] is not None:
            found.append(("up", int(match[3]), name))
        else:
            found.append(("fixed", BITS, name))
    down_bits = {bit for kind, bit, _ in found if kind == "down"}
    if down_bits != set(range(BITS)) or not any(kind == "fixed" for kind, _, _ in found):
        raise BlockError(f"cells/cdac.spice has falling units of bits {sorted(down_bits)}, expected 0 to {BITS - 1} "
                         "and the unswitched unit")
    return found


def read_capacitors(spice):
    """Capacitance of every unit as ngspice drew it for this sample, for the p and n arrays."""
    arrays = []
    for array in ("xdut.xdacp", "xdut.xdacn"):
        down, up = [0.0] * (BITS + 1), [0.0] * BITS
        for kind, bit, name in units():
            path = f"@c.{array}.{name}.c1[capacitance]"
            start = len(spice.lines)
            spice.command(f"print {path}")
            values = [CAP_LINE.match(line.strip()) for line in spice.lines[start:]]
            values = [float(match[2]) for match in values if match and match[1].lower() == path]
            if len(values) != 1:
                raise BlockError(f"no value printed for {path}")
            if kind == "up":
                up[bit] += values[0]
            else:
                down[bit] += values[0]
        arrays.append(ArrayCapacitors(down, up))
    return arrays


# Comparator trip point against common mode

def trip_at(trials, centre, half_width):
    try:
        return bisect_trip(trials.decide, centre - half_width, centre + half_width, TRIP_TOLERANCE_V)
    except MeasureError:
        return bisect_trip(trials.decide, -WIDE_V, WIDE_V, TRIP_TOLERANCE_V)


def offsets_against_common_mode(trials, first_centre=0.0, first_half_width=NEAR_V, common_modes=COMMON_MODES):
    """Trip point at each common mode, the code already set, from the highest down."""
    offsets = {}
    centre, half_width = first_centre, first_half_width
    for cm in common_modes:
        trials.env.vcm = cm
        trials.decide(centre)
        offsets[cm] = trip_at(trials, centre, half_width)
        centre, half_width = offsets[cm], NEAR_V
    return offsets


# Comparator trip point against supply

SLOPE_SUPPLIES_V = (1.62, 1.98)
SLOPE_HALF_WIDTH = 2e-3
SLOPE_TOLERANCE_V = 0.05e-3


def supply_slope(trials, code, centre):
    """Trip-point move per volt of VDDA with the code kept, from a new transient at each end of the supply range.

    Each end is bisected as finely as the trim bench's supply points, because the move over the range is a
    few tenths of a millivolt. The trials are left at the higher supply.
    """
    trips = {}
    for vdd in SLOPE_SUPPLIES_V:
        trials.restart(vdd)
        trials.set_trim(code)
        trials.decide(0.0)
        try:
            trips[vdd] = bisect_trip(trials.decide, centre - SLOPE_HALF_WIDTH, centre + SLOPE_HALF_WIDTH,
                                     SLOPE_TOLERANCE_V)
        except MeasureError:
            trips[vdd] = bisect_trip(trials.decide, -WIDE_V, WIDE_V, SLOPE_TOLERANCE_V)
    low, high = SLOPE_SUPPLIES_V
    return (trips[high] - trips[low]) / (high - low), trips


# Array steps and sampling gain

@dataclass
class ArraySteps:
    gain: float
    cubic: float
    cpar_p: float
    cpar_n: float
    steps_p: list
    steps_n: list


FRAMES = (1.1, -1.1, 0.4)
FRAME_CYCLES = 10
FITTED_BITS = 5
MAX_STEP = 100e-12


def _frame_order(vd):
    """Side switched after each decision, bit 8 first, as an ideal conversion of vd would switch them.

    Each frame converts near one end of the range, so that the higher side takes the five largest steps as
    its top plate falls toward ground, as in a real conversion.
    """
    top = {"p": 0.6 + vd / 2, "n": 0.6 - vd / 2}
    order = []
    for bit in range(BITS - 1, -1, -1):
        side = "p" if top["p"] > top["n"] else "n"
        top[side] -= 1.2 * 0.95 * 2 ** bit / 2 ** BITS
        order.append((side, bit))
    return order


def array_steps_deck(header, netlist, kit, vdd, vref, vcm, fclk):
    tclk = 1.0 / fclk
    frame = FRAME_CYCLES * tclk
    lines = ["* Cinsar array steps: three sampled inputs, each followed by the five largest bit switchings",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'benches/trial_dut.spice'}",
             f".include {kit}",
             f"Vdda vdda 0 {vdd}", f"Vref vref_src 0 {vref}", "Rref vref_src vref 10"]

    # input, one level per frame, changed while the previous frame converts
    points = []
    for index, vd in enumerate(FRAMES):
        points.append(((index - 0.5) * frame if index else 0.0, vd))
    pwl_p, pwl_n = [], []
    for time, vd in points:
        if time > 0:
            pwl_p.append(f"{time - 1e-9:.6e} {vcm + prev / 2:.6f}")
            pwl_n.append(f"{time - 1e-9:.6e} {vcm - prev / 2:.6f}")
        pwl_p.append(f"{time:.6e} {vcm + vd / 2:.6f}")
        pwl_n.append(f"{time:.6e} {vcm - vd / 2:.6f}")
        prev = vd
    lines += [f"Vinp inp_src 0 pwl({' '.join(pwl_p)})", f"Vinn inn_src 0 pwl({' '.join(pwl_n)})",
              "Rinp inp_src vinp 100", "Rinn inn_src vinn 100"]

    # sample for cycles 0 to 3, comparator clock in the low half of cycles 4 to 8
    lines.append(f"Vsample sample_src 0 pulse(0 {vdd} 0 100p 100p {4 * tclk - 100e-12:.6e} {frame:.6e})")
    lines.append(f"Venable enable_src 0 pulse(0 {vdd} {4 * tclk:.6e} 100p 100p {FITTED_BITS * tclk - 100e-12:.6e} {frame:.6e})")
    lines.append(f"Vclk clk_src 0 pulse(0 {vdd} {tclk / 2:.6e} 100p 100p {tclk / 2 - 100e-12:.6e} {tclk:.6e})")
    lines.append("Xbsample sample_src 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2")
    lines.append("Xgate enable_src clk_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__and2_2")

    # bit controls: each set at the rising edge that ends its decision, cleared at the next sample
    for side in "pn":
        for bit in range(BITS):
            pwl = ["0 0"]
            for index, vd in enumerate(FRAMES):
                order = _frame_order(vd)
                if (side, bit) not in order[:FITTED_BITS]:
                    continue
                position = order.index((side, bit))
                rise = index * frame + (5 + position) * tclk
                fall = (index + 1) * frame
                pwl += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + 100e-12:.6e} 0"]
            lines.append(f"Vctl_{side}{bit} ctl_{side}{bit}_src 0 pwl({' '.join(pwl)})")
            lines.append(f"Xbctl_{side}{bit} ctl_{side}{bit}_src 0 0 vdda vdda ctl_{side}{bit} sky130_fd_sc_hd__buf_2")

    # trim at TRIM = 0 (u = 32), each enable through the logic's output resistance as in the trim trials
    lines.append(f"Vhigh trim_high 0 {vdd}")
    lines.append("Vlow trim_low 0 0")
    for k in range(6):
        lines.append(f"Rtp{k} {'trim_high' if k == 5 else 'trim_low'} trim_p{k} 1k")
        lines.append(f"Rtn{k} {'trim_low' if k == 5 else 'trim_high'} trim_n{k} 1k")
    trim_p = " ".join(f"trim_p{k}" for k in range(6))
    trim_n = " ".join(f"trim_n{k}" for k in range(6))

    ctl = " ".join(f"ctl_{side}{bit}" for side in "pn" for bit in range(BITS))
    probed = "top_p top_n vbias vload q qb"
    lines += [f"Xdut vinp vinn sample cmp_clk {ctl} {trim_p} {trim_n} {probed} vref vdda 0 trial_dut",
              ".ic v(q)=0 v(qb)={vdd}",
              ".options num_threads=1 reltol=1e-4",
              f".tran {MAX_STEP:.3e} {len(FRAMES) * frame:.6e} 0 {MAX_STEP:.3e}",
              ".control", "set num_threads=1", "save top_p top_n", "run",
              "wrdata steps.txt v(top_p) v(top_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_steps(env, array_p, array_n):
    """Sampling gain at DC and each array's top-plate parasitic, fitted to its bit steps."""
    folder = Path(env.folder) / "array_steps"
    folder.mkdir(exist_ok=True)
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_cells(KIT_CELLS))
    deck = folder / "steps.sp"
    deck.write_text(array_steps_deck(env.header, env.netlist, kit, env.vdd, env.vref, env.vcm, env.fclk))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "steps.txt").exists():
        raise BlockError(f"array step run failed, see {folder / 'ngspice.log'}")
    data = np.loadtxt(folder / "steps.txt")
    return fit_steps(data[:, 0], data[:, 1], data[:, 3], 1.0 / env.fclk, env.vref, array_p, array_n)


def fit_steps(time, top_p, top_n, tclk, vref, array_p, array_n):
    """After each decision the higher side falls by VREF C_down / C_total and the lower side rises by
    VREF C_up / C_total. Each side's C_total is fitted to its steps by least squares, weighted by size."""
    frame = FRAME_CYCLES * tclk
    arrays = {"p": array_p, "n": array_n}
    tops = {"p": top_p, "n": top_n}

    def read(t):
        return {side: float(np.interp(t, time, tops[side])) for side in "pn"}

    held = []
    pairs = {"p": [], "n": []}
    for index, vd in enumerate(FRAMES):
        # before each comparator clock from cycle 4
        before = [read(index * frame + (4 + j) * tclk + tclk / 2 - 0.3e-9) for j in range(FITTED_BITS + 1)]
        held.append(before[0]["p"] - before[0]["n"])
        for position, (higher, bit) in enumerate(_frame_order(vd)[:FITTED_BITS]):
            lower = "n" if higher == "p" else "p"
            fall = before[position][higher] - before[position + 1][higher]
            rise = before[position + 1][lower] - before[position][lower]
            pairs[higher].append((arrays[higher].down[bit], fall / vref))
            if arrays[lower].up[bit] > 0:
                pairs[lower].append((arrays[lower].up[bit], rise / vref))

    cpars = {}
    for side in "pn":
        weights = np.array([weight for weight, _ in pairs[side]])
        measured = np.array([step for _, step in pairs[side]])
        if weights.size < 3 or np.any(measured <= 0):
            raise BlockError(f"array {side}: steps {measured} do not all move the expected way")
        total = float(np.dot(weights, weights) / np.dot(weights, measured))
        cpars[side] = total - sum(arrays[side].down) - sum(arrays[side].up)
    # Held difference = offset + a1 vd + (a3 / 4) vd^3, with a1 and a3 those of each side's
    # (vout - vcm) = a1 x + a3 x^3 at x = +/-vd/2. Charge injection compresses it at full scale.
    levels = np.array(FRAMES)
    terms = np.column_stack([np.ones_like(levels), levels, levels ** 3 / 4])
    _, gain, cubic = np.linalg.lstsq(terms, np.array(held), rcond=None)[0]
    return ArraySteps(gain=float(gain), cubic=float(cubic), cpar_p=cpars["p"], cpar_n=cpars["n"],
                      steps_p=pairs["p"], steps_n=pairs["n"])


# Comparator noise, the noise bench's .noise estimate at this corner

def noise_estimate(env):
    folder = Path(env.folder) / "noise"
    folder.mkdir(exist_ok=True)
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))
    body = (ROOT / "benches/noise.sp").read_text().split("\n", 1)[1]
    deck = folder / "noise.sp"
    deck.write_text("* Cinsar comparator noise for the model\n"
                    f".include {env.header}\n.include {env.netlist}\n.include {kit}\n" + body)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^noise_est_mv = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise BlockError(f"noise run failed, see {folder / 'ngspice.log'}")
    return 1e-3 * float(found[0])


# Parameters of one mismatch sample

# The trial code is kept for every decision of the run, so the trim step only names the model's
# sensitivity to a code it never leaves.
NOMINAL_TRIM_STEP = 1.2e-3

# The arrays hold the comparator's common mode at the input's for every decision (bit 0 lowers it by
# about 1 mV), so the trip point is measured there only. The search leaves it up to one step below zero.
RESIDUAL_CENTRE = -1.0e-3
RESIDUAL_HALF_WIDTH = 2.0e-3


def sample_parameters(env):
    """The model's parameters for this corner and sample, with the code that the production search keeps.

    Returns the parameters, the code and the array-step fit.
    """
    vcm = env.vcm
    trials = ComparatorTrials(env)
    array_p, array_n = read_capacitors(trials.spice)
    code = run_trim(trials.set_trim, lambda: trials.decide(0.0), n=1).code
    trials.set_trim(code)
    trials.decide(0.0)
    offsets = offsets_against_common_mode(trials, RESIDUAL_CENTRE, RESIDUAL_HALF_WIDTH, common_modes=(vcm,))
    env.vcm = vcm

    noise = noise_estimate(env)
    parameters, steps = model_parameters(env, (array_p, array_n), offsets, code, noise_rms=noise)
    return parameters, code, steps


def model_parameters(env, arrays, offsets, code, supply_slope=0.0, noise_rms=0.0):
    """The model's parameters from the trials' figures and this corner's array-step and switch runs.

    Returns the parameters and the array-step fit.
    """
    array_p, array_n = arrays
    steps = array_steps(env, array_p, array_n)
    (env.folder / "switch").mkdir(exist_ok=True)
    switch = switch_distortion(env.folder / "switch", env=env)

    parameters = ModelParameters(
        vref=env.vref, vcm=env.vcm, temp_c=float(os.environ["SIGNOFF_TEMP"]), vdd=env.vdd,
        sw_a1=steps.gain, sw_a2=switch["a2_per_v"], sw_a3=steps.cubic + switch["a3_per_v2"],
        array_p=array_p, array_n=array_n, cpar_p=steps.cpar_p, cpar_n=steps.cpar_n,
        offsets=offsets, trim_ref=code, trim_step=NOMINAL_TRIM_STEP, supply_slope=supply_slope,
        noise_rms=noise_rms)
    return parameters, steps


def cpu_seconds():
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit("model_blocks is imported by the sndr, linearity, convert and ripple benches")
