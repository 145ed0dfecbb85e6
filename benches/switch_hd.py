#!/usr/bin/env python3
"""Distortion of one side's bootstrapped switch tracking a 2.4 MHz tone into its DAC array."""
import argparse
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from comparator_trial import ROOT, Environment, kit_cells

from cinsar.measure import MeasureError
from cinsar.spectrum import phasors

# 491 cycles in 1024 samples at 5 MS/s, the converter's own coherent tone near 2.4 MHz
TONE_HZ = 5e6 * 491 / 1024
PERIODS = 1
POINTS = 1024

# The boost capacitor is charged at the operating point, so the switch turns on at the sample edge.
# Its gate drive then sags by about 4 mV over the first few hundred nanoseconds, and a record that
# starts earlier than two tone periods reads that sag as harmonics near -120 dBc, so we wait.
SAMPLE_S = 5e-9
SETTLE_S = 900e-9

# The internal step is capped at half the record's step, so that interpolating onto the record's
# grid stays below -110 dBc. HD3 moves by less than 0.1 dB for a step twice as fine.
OPTIONS = "reltol=1e-5 vntol=1e-8 abstol=1e-14"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|undefined parameter|unknown subckt", re.I)
OUTPUT = "switch_hd.txt"


def deck(env, amplitude):
    record_s = PERIODS / TONE_HZ
    step = record_s / POINTS
    parameters = [
        f".param tone_dc={env.vcm!r} tone_amplitude={amplitude!r} tone_frequency={TONE_HZ!r}",
        f".param tsample={SAMPLE_S!r} tstep={step / 2!r} tstop={SETTLE_S + record_s + step!r}",
    ]
    kit = env.folder / "kit_cells.spice"
    kit.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))
    text = (ROOT / "benches/switch_hd.sp").read_text()
    replacements = {"$HEADER": env.header, "$NETLIST": env.netlist, "$KIT": str(kit),
                    "$PARAMETERS": "\n".join(parameters), "$OPTIONS": OPTIONS}
    for key, value in replacements.items():
        text = text.replace(key, value)
    return text


def simulate(folder, text):
    """Runs the deck in batch mode in its folder and returns its log; any error raises."""
    (folder / "switch_hd.sp").write_text(text)
    output = folder / OUTPUT
    output.unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", "switch_hd.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    log = run.stdout + run.stderr
    (folder / "switch_hd.log").write_text(log)
    failures = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if run.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {run.returncode}"
        raise MeasureError(f"ngspice failed ({reason}), see {folder / 'switch_hd.log'}")
    return log


def read_waveform(path, names=("v(top)", "v(vin)")):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no output")
    lines = path.read_text().split("\n")
    heading = lines[0].split()
    if heading[:1] != ["time"] or any(name not in heading for name in names):
        raise MeasureError(f"{path}: expected columns time and {', '.join(names)}, got {heading}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(heading):
        raise MeasureError(f"{path}: expected {len(heading)} columns over at least 2 rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time must rise")
    return table[:, 0], [table[:, heading.index(name)] for name in names]


def record(times, wave, start, periods, points, frequency):
    """The wave on a uniform grid of points over whole periods from start."""
    grid = start + np.arange(points) * periods / frequency / points
    end = grid[-1] + periods / frequency / points
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"waveform runs {times[0]:.4g} to {times[-1]:.4g} s, the record {start:.4g} to {end:.4g} s")
    return np.interp(grid, times, wave)


def polynomial(amplitude, first, second, third):
    """Static cubic that gives the harmonic phasors measured with a tone of this peak amplitude.

    Each harmonic's sign is that of its phase against k times the fundamental's. A phase near
    +/-90 degrees means the distortion is dynamic (Ron against the array's current), where the sign
    is a toss-up but the magnitude still holds.
    """
    if not amplitude > 0:
        raise MeasureError(f"amplitude must be positive, got {amplitude!r}")
    fundamental = abs(first)
    if fundamental == 0:
        raise MeasureError("no fundamental")
    figures = {"gain": fundamental / amplitude}
    signed = {}
    for order, value in ((2, second), (3, third)):
        phase = math.remainder(np.angle(value) - order * np.angle(first), 2 * math.pi)
        signed[order] = math.copysign(abs(value), math.cos(phase))
        figures[f"hd{order}_dbc"] = 20 * math.log10(abs(value) / fundamental) if value else -math.inf
        figures[f"hd{order}_phase_deg"] = math.degrees(phase)
    figures["a3_per_v2"] = 4 * signed[3] / amplitude**3
    figures["a2_per_v"] = 2 * signed[2] / amplitude**2
    figures["a1"] = (fundamental - 0.75 * figures["a3_per_v2"] * amplitude**3) / amplitude
    return figures


def switch_distortion(folder, amplitude=0.5, env=None):
    """Gain, hd2_dbc, hd3_dbc, their phases and the cubic a1, a2_per_v, a3_per_v2 at this corner.

    env defaults to the SIGNOFF_* environment; folder holds the deck, its log and its output.
    """
    env = env or Environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, deck(env, amplitude))
    times, (top, _) = read_waveform(folder / OUTPUT)
    first, second, third = phasors(record(times, top, SETTLE_S, PERIODS, POINTS, TONE_HZ), PERIODS)
    return polynomial(amplitude, first, second, third)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude", type=float, default=0.5, help="peak of the tone around vcm, in V")
    amplitude = parser.parse_args(argv).amplitude

    started = time.process_time()
    env = Environment()
    try:
        figures = switch_distortion(env.folder, amplitude, env)
    except MeasureError as error:
        sys.exit(f"switch_hd: {error}")

    print(f"gain = {figures['gain']:.6f}")
    for order in (2, 3):
        print(f"hd{order}_dbc = {figures[f'hd{order}_dbc']:.2f}")
        print(f"hd{order}_phase_deg = {figures[f'hd{order}_phase_deg']:.1f}")
    print(f"a1 = {figures['a1']:.6f}")
    print(f"a2_per_v = {figures['a2_per_v']:.4e}")
    print(f"a3_per_v2 = {figures['a3_per_v2']:.4e}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
