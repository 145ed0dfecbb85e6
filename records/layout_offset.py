#!/usr/bin/env python3
"""Trip point of the extracted comparator with every trim unit on, by bisection, at the given corners."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cinsar.spice import Ngspice, SpiceError  # noqa: E402
from comparator_trial import kit_cells  # noqa: E402
from sample_run import kit_models  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
WORK = ROOT / "build" / "offset"

STEP = 1e-3          # first bracket, +/- this
RESOLUTION = 5e-6    # bracket width at which the search stops
CONDITION = 5e-3     # the decision before each trial, of either sign


def corners():
    return {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}


def ports(path, cell):
    text = Path(path).read_text().replace("\n+", " ")
    return re.search(rf"(?mi)^\.subckt {cell} (.*)$", text)[1].split()


def instance(name, path, cell, nets):
    """An instance line whose nets follow the cell's own port names, renamed where nets says."""
    return f"{name} " + " ".join(nets.get(port, port) for port in ports(path, cell)) + f" {cell}"


def deck(corner, folder):
    params = corner["params"]
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))
    nets = {"inp": "top_p", "inn": "top_n", "clk": "cmp_clk", "outp": "set_n", "outn": "reset_n", "vss": "0"}
    nets.update({port: "trim_on" for port in ports(EXTRACTED, "comparator") if port.startswith("trim_")})
    comparator = instance("Xcmp", EXTRACTED, "comparator", nets)
    bias = instance("Xbias", ROOT / "cells" / "tail_bias.spice", "tail_bias", {"vss": "0"})
    models = "\n".join(kit_models(corner))
    return f"""* Cinsar comparator trip point, extracted layout, every trim unit on
{models}
.temp {corner["temp"]}
.param vdd={corner["vdd"]} vref={params["vref"]} vcm={params["vcm"]} fclk={params["fclk"]}
.include {EXTRACTED}
.include {ROOT / "cells" / "tail_bias.spice"}
.include {ROOT / "cells" / "sr_latch.spice"}
.include {kit}
.param tclk={{1/fclk}}
.param tedge=100p

Vdda vdda 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 10

* inputs moved by the search at the start of each cycle, through the DAC's source impedance
Vinp inp_src 0 {{vcm}}
Vinn inn_src 0 {{vcm}}
Rinp inp_src top_p 100
Rinn inn_src top_n 100
Xcp0 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp1 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp2 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp3 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn0 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn1 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn2 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn3 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75

* clock high in the second half of each cycle; every trim enable high
Vclk clk_src 0 pulse(0 {{vdd}} {{tclk/2}} {{tedge}} {{tedge}} {{tclk/2-tedge}} {{tclk}})
Vhigh high_src 0 {{vdd}}
Xbclk clk_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

{bias}
{comparator}
Xlatch set_n reset_n q qb vdda 0 sr_latch
Cq q 0 5f
Cqb qb 0 5f

.ic v(q)=0 v(qb)={{vdd}}
.options num_threads=1
"""


class Comparator:
    """One decision a clock in a paused transient."""

    def __init__(self, corner, folder):
        self.vdd = corner["vdd"]
        self.vcm = corner["params"]["vcm"]
        self.tclk = 1.0 / corner["params"]["fclk"]
        self.cycles = 0
        self.spice = Ngspice(folder / "ngspice.log")
        self.spice.load(deck(corner, folder))
        self.spice.command("set num_threads=1")
        self.spice.command("save v(q) v(qb)")

    def decide(self, differential):
        """1 if the comparator says inp > inn for inp - inn = differential."""
        self.spice.command(f"alter vinp dc = {self.vcm + differential / 2:.9g}")
        self.spice.command(f"alter vinn dc = {self.vcm - differential / 2:.9g}")
        self.cycles += 1
        if self.cycles > 1:
            self.spice.command("delete all")
        self.spice.command(f"stop when time > {self.cycles * self.tclk:.6e}")
        if self.cycles == 1:
            self.spice.command(f"tran 10p {100000 * self.tclk:.6e}")
        else:
            self.spice.command("resume")
        read_at = self.cycles * self.tclk - 0.3e-9
        q = self.spice.value_at("q", read_at)
        qb = self.spice.value_at("qb", read_at)
        if q > 0.7 * self.vdd and qb < 0.3 * self.vdd:
            return 1
        if q < 0.3 * self.vdd and qb > 0.7 * self.vdd:
            return 0
        raise SpiceError(f"undecided at {read_at:.4g} s: q = {q:.3f} V, qb = {qb:.3f} V")

    def trip(self, before):
        """Bisection for the input at which the decision turns, each trial after a decision at before."""
        low, high = -STEP, STEP
        while True:
            self.decide(before)
            if self.decide(low) == 0:
                break
            low -= STEP
        while True:
            self.decide(before)
            if self.decide(high) == 1:
                break
            high += STEP
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            self.decide(before)
            if self.decide(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2


def run_corner(name):
    corner = corners()[name]
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    comparator = Comparator(corner, folder)
    # the first decisions start from the bias's and the latch's initial state
    for k in range(4):
        comparator.decide(CONDITION if k % 2 else -CONDITION)
    after_high = comparator.trip(CONDITION)
    after_low = comparator.trip(-CONDITION)
    offset = (after_high + after_low) / 2
    print(f"{name}: offset {1e3 * offset:+.3f} mV (after a high decision {1e3 * after_high:+.3f} mV, "
          f"after a low one {1e3 * after_low:+.3f} mV), {comparator.cycles} decisions")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["ss_cold", "ss_hot"])
    parser.add_argument("--one", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if not EXTRACTED.exists():
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} is missing: run signoff extract first")
    if args.one:
        run_corner(args.corners[0])
        return 0
    # ngspice's shared library holds one circuit, so each corner runs in a process of its own
    status = 0
    for name in args.corners:
        status |= subprocess.run([sys.executable, __file__, "--one", name]).returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
