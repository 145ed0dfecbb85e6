#!/usr/bin/env python3
"""Logic bench: the controller's reset test and its self-checking testbench around the model, in Icarus."""
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"

# Model parameters of the self-checking run, fixed and away from the ideal converter
UNIT = 9.2e-15
# relative errors of the falling capacitors of bits 0 to 8 and the unswitched unit, then of the rising halves
CAP_ERROR_P = [0.012, -0.008, 0.006, -0.004, 0.003, -0.0025, 0.002, -0.0015, 0.001, 0.02]
CAP_ERROR_N = [-0.010, 0.007, -0.005, 0.004, -0.003, 0.002, -0.0018, 0.0012, -0.0008, -0.015]
CAP_UP_ERROR_P = [0.0, 0.009, -0.006, 0.005, -0.0035, 0.0022, -0.0016, 0.0011, -0.0007]
CAP_UP_ERROR_N = [0.0, -0.011, 0.004, -0.006, 0.0028, -0.0021, 0.0014, -0.0013, 0.0009]
MODEL = {
    "vref": 1.2,
    "vcm": 0.6,
    "temp_c": 27.0,
    "vdd_trim": 1.8,
    "sw_a1": 0.985,
    "sw_a2": 0.004,
    "sw_a3": -0.03,
    "cpar_p": 0.31e-12,
    "cpar_n": 0.29e-12,
    "offset_points": 4,
    "offset_cm0": 0.4,
    "offset_v0": 1.5e-3,
    "offset_cm1": 0.5,
    "offset_v1": 0.4e-3,
    "offset_cm2": 0.6,
    "offset_v2": -0.6e-3,
    "offset_cm3": 0.8,
    "offset_v3": -1.4e-3,
    "trim_ref": 1.0,
    "trim_step": 1.19e-3,
    "supply_slope": 1.5e-3,
    "noise_rms": 0.1e-3,
    "decision_ps": 2300.0,
}

# Bit k above 0 falls with half its 2^k units and rises with the other half; bit 0 is one falling unit.
for bit in range(10):
    weight = 1 if bit in (0, 9) else 1 << (bit - 1)
    MODEL[f"cap_p{bit}"] = UNIT * weight * (1 + CAP_ERROR_P[bit])
    MODEL[f"cap_n{bit}"] = UNIT * weight * (1 + CAP_ERROR_N[bit])
for bit in range(9):
    weight = 0 if bit == 0 else 1 << (bit - 1)
    MODEL[f"cap_up_p{bit}"] = UNIT * weight * (1 + CAP_UP_ERROR_P[bit])
    MODEL[f"cap_up_n{bit}"] = UNIT * weight * (1 + CAP_UP_ERROR_N[bit])
SEED = 5


def simulate(top, sources, plusargs=()):
    """Compile and run one Icarus bench, return its output and the CPU seconds of the run."""
    image = BUILD / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                              + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"{top} does not compile:\n" + compiled.stdout + compiled.stderr)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (BUILD / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"{top} stopped with exit code {run.returncode}:\n" + run.stdout[-3000:] + run.stderr)
    return run.stdout, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def result_line(top, output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    if len(lines) != 1 or not lines[0].split(" = ")[1].strip().isdigit():
        raise SystemExit(f"{top} printed no result {name}:\n" + output[-3000:])
    return lines[0]


def main():
    BUILD.mkdir(parents=True, exist_ok=True)

    output, _ = simulate("logic_reset", ["rtl/cinsar_logic.sv", "benches/logic_reset.sv"])
    reset_line = result_line("logic_reset", output, "unknown_outputs")

    plusargs = [f"+{name}={value}" if isinstance(value, int) else f"+{name}={value:.6e}" for name, value in MODEL.items()] + ["+noiseless", f"+seed={SEED}"]
    output, cpu = simulate("logic_check", ["rtl/cinsar_logic.sv", "model/cinsar_model.sv", "benches/logic_check.sv"],
                           plusargs)
    failures_line = result_line("logic_check", output, "failures")

    for line in output.splitlines():
        if line != failures_line and "$finish" not in line:
            print(line)
    print(f"logic_check CPU {cpu:.1f} s")
    print(reset_line)
    print(failures_line)


if __name__ == "__main__":
    sys.exit(main())
