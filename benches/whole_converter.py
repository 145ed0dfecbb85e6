#!/usr/bin/env python3
"""The whole converter in a paused libngspice transient, and the trim search it is held against."""
import os
import re
import subprocess
import sys
from pathlib import Path

from comparator_trial import ROOT, TRIM_MAX_STEP, ComparatorTrials, Environment, kit_cells
from trim import trim_and_residual

from cinsar.spice import Ngspice, SpiceError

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

* clock, reset, TRIM and TRACK through 50 ohm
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

# Blocks that the trim trials and the converter share, as both decks name them inside their DUT
DUT = "xdut"
SHARED = ("xswp", "xswn", "xdacp", "xdacn", "xbias", "xcmp", "xlatch")

# ngspice draws the mismatch of each device in the order of the flattened deck, so one seed gives the
# converter other draws than the trials. The trials' deck places kit cells ahead of its DUT, and the
# same cells in the same order, idle on a supply of their own, put the converter's draws in step.
TRIAL_DECK = ROOT / "benches/comparator_trial.sp"


class Conversions:
    """Each trial holds the input over one whole conversion and reads DOUT[9] at its DVALID.

    ahead is deck text placed before the DUT, such as idle cells that keep a mismatch draw in step with
    another deck. trim is the TRIM code in force from reset, and saves names more nodes to keep.
    """

    def __init__(self, env, max_step, options, ahead="", trim=0, saves=()):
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
        self.spice.command(" ".join(["save v(dvalid) v(dout9)"] + [f"v({node})" for node in saves]))
        self.started = False
        if trim:
            self.set_trim(trim)

        # The bootstrap capacitors charge during conversion 0, so DVALID first rises in conversion 1.
        # Every pause falls in the DVALID cycle of a conversion, just before the next one tracks.
        self.conversion = 1
        self.run_to(self.pause(self.conversion))

    def pause(self, conversion):
        return START + conversion * self.tconv + 15.5 * self.tclk

    def run_to(self, end):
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

    def set_track(self, high):
        self._alter("vtrack", self.env.vdd if high else 0.0)

    def level(self, node, when):
        value = self.spice.value_at(node, when)
        if value > 0.7 * self.env.vdd:
            return 1
        if value < 0.3 * self.env.vdd:
            return 0
        raise SpiceError(f"{node} undecided at {when:.4g} s: {value:.3f} V")

    def trim_out(self):
        """TRIM_OUT at the last pause, signed; the pins must be in saves."""
        when = self.pause(self.conversion)
        bits = sum(self.level(f"trim_out{k}", when) << k for k in range(6))
        return bits - 64 if bits & 0x20 else bits

    def decide(self, differential):
        """DOUT[9] of the next conversion whose sample phase sees inp - inn = differential."""
        vcm = self.env.vcm
        self._alter("vinp", vcm + differential / 2)
        self._alter("vinn", vcm - differential / 2)

        # The input moves half a clock before the next conversion starts to track, and that
        # conversion presents its code with DVALID in its cycle 15.
        self.conversion += 1
        read_at = self.pause(self.conversion)
        self.run_to(read_at)
        valid = self.spice.value_at("dvalid", read_at)
        high = 0.7 * self.env.vdd
        if valid < high:
            raise SpiceError(f"no DVALID at {read_at:.4g} s (dvalid = {valid:.3f} V)")
        return self.level("dout9", read_at)


class DrawError(RuntimeError):
    pass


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


def converter_in_step(env, trial_listing, max_step, options, trim=0, saves=()):
    """The converter with the trials' mismatch draw, and the count of shared devices checked."""
    cells = env.folder / "ahead_cells.spice"
    cells.write_text(kit_cells(["sky130_fd_sc_hd__and2_2"]))
    converter = Conversions(env, max_step, options, ahead=ahead_cells(TRIAL_DECK.read_text(), cells),
                            trim=trim, saves=saves)
    shared = same_draw(drawn_values(trial_listing, f"{DUT}."), drawn_values(listing(converter.spice), f"{DUT}."))
    return converter, shared


def search_trim():
    """Trim search and residual exactly as the trim bench runs them, with the trials' listing."""
    env = Environment()
    trials = ComparatorTrials(env, max_step=TRIM_MAX_STEP)
    code, residual = trim_and_residual(trials)
    (env.folder / "listing.txt").write_text("\n".join(listing(trials.spice)) + "\n")
    print(f"code = {code}")
    print(f"residual_v = {residual!r}")
    print(f"trials = {trials.trials}")


def trimmed(env):
    """Code, residual and listing of the trim search, in a process of its own.

    libngspice holds one circuit per process, so the search cannot share the converter's.
    """
    folder = env.folder / "trim"
    folder.mkdir(exist_ok=True)
    run = subprocess.run([sys.executable, __file__], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    code = re.search(r"^code = (-?\d+)$", run.stdout, re.M)
    residual = re.search(r"^residual_v = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or not code or not residual:
        raise SpiceError(f"trim search failed, see {folder / 'trim.log'}")
    return int(code[1]), float(residual[1]), (folder / "listing.txt").read_text().splitlines()


if __name__ == "__main__":
    sys.exit(search_trim())
