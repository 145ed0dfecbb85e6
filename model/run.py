"""Parameters of the real-number model, and its runs in Icarus."""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BITS = 9
MODEL_SOURCES = [ROOT / "model/cinsar_model.sv", ROOT / "rtl/cinsar_logic.sv", ROOT / "model/model_tb.sv"]


class ModelError(RuntimeError):
    pass


@dataclass
class ArrayCapacitors:
    """One array's capacitors summed per bit: those that fall from VREF on the side's own control (index 9 is
    the unswitched unit) and those that rise from ground on the other side's."""
    down: list
    up: list


@dataclass
class ModelParameters:
    vref: float
    vcm: float
    temp_c: float
    vdd: float
    sw_a1: float = 1.0
    sw_a2: float = 0.0
    sw_a3: float = 0.0
    array_p: ArrayCapacitors = None
    array_n: ArrayCapacitors = None
    cpar_p: float = 0.0
    cpar_n: float = 0.0
    offsets: dict = field(default_factory=dict)
    trim_ref: int = 0
    trim_step: float = 1.2e-3
    supply_slope: float = 0.0
    noise_rms: float = 0.0

    def plusargs(self):
        args = {"vref": self.vref, "vcm": self.vcm, "temp_c": self.temp_c, "vdd_trim": self.vdd,
                "sw_a1": self.sw_a1, "sw_a2": self.sw_a2, "sw_a3": self.sw_a3,
                "cpar_p": self.cpar_p, "cpar_n": self.cpar_n,
                "trim_ref": self.trim_ref, "trim_step": self.trim_step,
                "supply_slope": self.supply_slope, "noise_rms": self.noise_rms}
        for side, array in (("p", self.array_p), ("n", self.array_n)):
            if len(array.down) != BITS + 1 or len(array.up) != BITS:
                raise ModelError(f"array {side} has {len(array.down)} and {len(array.up)} capacitors")
            for k, value in enumerate(array.down):
                args[f"cap_{side}{k}"] = value
            for k, value in enumerate(array.up):
                args[f"cap_up_{side}{k}"] = value
        if not self.offsets:
            raise ModelError("no offset measured")
        args["offset_points"] = len(self.offsets)
        for index, cm in enumerate(sorted(self.offsets)):
            args[f"offset_cm{index}"] = cm
            args[f"offset_v{index}"] = self.offsets[cm]
        return [f"+{name}={value:.9g}" for name, value in args.items()]

    def full_scale(self):
        """Differential input whose held value the array spans, peak: VREF times the switched capacitance over the
        total, referred back through the sampling switch's a1 and a3."""
        spans = []
        for array, cpar in ((self.array_p, self.cpar_p), (self.array_n, self.cpar_n)):
            switched = sum(array.down[:BITS]) + sum(array.up)
            spans.append(self.vref * switched / (switched + array.down[BITS] + cpar))
        span = float(np.mean(spans))
        vd = span / self.sw_a1
        for _ in range(4):
            vd -= (self.sw_a1 * vd + self.sw_a3 * vd ** 3 / 4 - span) / (self.sw_a1 + 0.75 * self.sw_a3 * vd ** 2)
        return vd


def run_model(parameters, inputs, folder, seed=1, noiseless=False, supply=()):
    """Codes of the model for each differential input (V), one conversion each, in order.

    supply adds the testbench's plusargs of a ripple on VDDA around parameters.vdd.
    """
    plusargs = [f"+vdd={parameters.vdd:.6g}", *parameters.plusargs(), *supply]
    return simulate_model(plusargs, parameters.vcm, inputs, folder, seed, noiseless)


def simulate_model(plusargs, vcm, inputs, folder, seed=1, noiseless=False, trim=None, track=False):
    """Codes of the model for each differential input (V), one conversion each, in order.

    trim sets the TRIM pins (0 otherwise), and track holds TRACK high from reset.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(image),
                            *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError("model does not compile:\n" + build.stdout + build.stderr)

    stimulus = folder / "inputs.txt"
    stimulus.write_text("".join(f"{vcm + vd / 2:.9f} {vcm - vd / 2:.9f}\n" for vd in inputs))
    args = ["vvp", "-n", str(image), f"+inputs={stimulus}", f"+count={len(inputs)}", f"+seed={seed}", *plusargs]
    if noiseless:
        args.append("+noiseless")
    if trim is not None:
        args.append(f"+trim={trim}")
    if track:
        args.append("+track")
    run = subprocess.run(args, capture_output=True, text=True)
    (folder / "model.log").write_text(" ".join(args) + "\n" + run.stdout + run.stderr)
    codes = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^code (\d+) (\d+)$", line)
        if match:
            codes[int(match[1])] = int(match[2])
    if run.returncode != 0 or sorted(codes) != list(range(len(inputs))):
        raise ModelError(f"model run gave {len(codes)} of {len(inputs)} codes, see {folder / 'model.log'}")
    return [codes[index] for index in range(len(inputs))]


def trim_history(folder):
    """(conversion, code) at every change of TRIM_OUT in a model run's log."""
    return [(int(match[1]), int(match[2])) for match in
            re.finditer(r"^trim_out (-?\d+) (-?\d+)$", (Path(folder) / "model.log").read_text(), re.M)]


def logged_parameters(model_log):
    """The plusargs of an earlier model run, from the first line of its model.log, less its stimulus."""
    first = Path(model_log).read_text().splitlines()[0].split()
    kept = [arg for arg in first if arg.startswith("+") and arg.split("=")[0] not in
            ("+inputs", "+count", "+seed", "+noiseless", "+trim", "+track")]
    values = dict(arg[1:].split("=", 1) for arg in kept if "=" in arg)
    if "vcm" not in values or "vdd" not in values:
        raise ModelError(f"{model_log} names no vcm or vdd")
    return kept, float(values["vcm"])


def code_density(codes):
    """DNL and INL (LSB) of codes 1 to 1022 from a ramp's hit counts; the end codes take the overdrive."""
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=1024)[1:1023].astype(float)
    if hits.sum() == 0:
        raise ModelError("no codes between 1 and 1022")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.polyval(np.polyfit(np.arange(inl.size), inl, 1), np.arange(inl.size))
    return dnl, inl
