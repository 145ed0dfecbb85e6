#!/usr/bin/env python3
"""Zero-input transition of the whole converter at TRIM = 0, +31 and -32, against the trim trials."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_trial import ROOT, Environment, kit_cells  # noqa: E402

from cinsar.measure import bisect_trip  # noqa: E402
from cinsar.spice import Ngspice, SpiceError  # noqa: E402

BRACKET_V = 0.2
TOLERANCE_V = 0.05e-3
CODES = (0, 31, -32)
LIMIT_V = 0.5e-3

# First rising CLK edge after reset, the start of conversion 0
START = 42.5e-9

DECK = """* Cinsar conversions with a held input, one MSB read per conversion
.include $HEADER
.include $NETLIST
.include $ROOT/cells/cinsar.spice
.include $LOGIC
.include $KIT

.param tclk={1/fclk}
.param tedge=100p

* supplies through their pin resistance, VREF through 10 ohm
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vref vref_src 0 {vref}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rref vref_src vref 10

* input through 100 ohm, moved between conversions
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* clock, reset and TRIM through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst rst_src 0 pwl(0 0 35n 0 35.1n {vdd})
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Vtrim4 trim4_src 0 0
Vtrim5 trim5_src 0 0
Rtrim0 trim0_src trim0 50
Rtrim1 trim1_src trim1 50
Rtrim2 trim2_src trim2 50
Rtrim3 trim3_src trim3 50
Rtrim4 trim4_src trim4 50
Rtrim5 trim5_src trim5 50
Vtrack track_src 0 0
Rtrack track_src track 50

Xdut vinp vinn vref vdda vddd 0 clk rst_n trim0 trim1 trim2 trim3 trim4 trim5 track
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cinsar
Cd9 dout9 0 5f
Cdv dvalid 0 5f

.options num_threads=1 $OPTIONS
"""


class Conversions:
    """Each trial holds the input over one whole conversion and reads DOUT[9] at its DVALID.

    ahead is deck text placed before the DUT, such as idle cells that keep a mismatch draw in step with
    another deck (records/converter_offset.py).
    """

    def __init__(self, env, max_step, options, ahead=""):
        self.env = env
        self.tclk = 1.0 / env.fclk
        self.tconv = 16 * self.tclk
        self.max_step = max_step
        kit = env.folder / "kit_cells_top.spice"
        kit.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))

        # signoff fills in $ROOT only in its own decks, so the logic's wrapper gets it here
        logic = env.folder / "cinsar_logic.spice"
        logic.write_text((ROOT / "rtl/cinsar_logic.spice").read_text().replace("$ROOT", str(ROOT)))
        deck = DECK.replace("Xdut ", ahead + "Xdut ")
        deck = (deck.replace("$HEADER", env.header).replace("$NETLIST", env.netlist).replace("$LOGIC", str(logic))
                .replace("$KIT", str(kit)).replace("$ROOT", str(ROOT)).replace("$OPTIONS", options))
        self.spice = Ngspice(env.folder / "conversions.log")
        self.spice.load(deck)
        self.spice.command("set num_threads=1")
        self.spice.command("save v(dvalid) v(dout9)")
        self.started = False

        # The bootstrap capacitors charge during conversion 0, so DVALID first rises in conversion 1.
        # Every pause falls in the DVALID cycle of a conversion, just before the next one tracks.
        self.conversion = 1
        self._run_to(self._pause(self.conversion))

    def _pause(self, conversion):
        return START + conversion * self.tconv + 15.5 * self.tclk

    def _run_to(self, end):
        if self.started:
            self.spice.command("delete all")
        self.spice.command(f"stop when time > {end:.6e}")
        if not self.started:
            self.spice.command(f"tran {self.max_step:.4e} {2e-3:.6e} 0 {self.max_step:.4e}")
            self.started = True
        else:
            self.spice.command("resume")

    def _alter(self, source, value):
        self.spice.command(f"alter {source} dc = {value:.9g}")

    def set_trim(self, code):
        bits = code & 0x3F
        for k in range(6):
            self._alter(f"vtrim{k}", self.env.vdd if (bits >> k) & 1 else 0.0)

    def decide(self, differential):
        """DOUT[9] of the next conversion whose sample phase sees inp - inn = differential."""
        vcm = self.env.vcm
        self._alter("vinp", vcm + differential / 2)
        self._alter("vinn", vcm - differential / 2)

        # The input moves half a clock before the next conversion starts to track, and that
        # conversion presents its code with DVALID in its cycle 15.
        self.conversion += 1
        read_at = self._pause(self.conversion)
        self._run_to(read_at)
        valid = self.spice.value_at("dvalid", read_at)
        high = 0.7 * self.env.vdd
        if valid < high:
            raise SpiceError(f"no DVALID at {read_at:.4g} s (dvalid = {valid:.3f} V)")
        msb = self.spice.value_at("dout9", read_at)
        if msb > high:
            return 1
        if msb < 0.3 * self.env.vdd:
            return 0
        raise SpiceError(f"DOUT[9] undecided at {read_at:.4g} s: {msb:.3f} V")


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
