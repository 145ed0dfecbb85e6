"""Comparator trials in a paused ngspice transient, shared by the trim benches."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cinsar.spice import Ngspice, SpiceError  # noqa: E402

CELLS = ["comparator", "trim_array", "sr_latch", "tail_bias", "bootstrap_switch", "cdac", "dac_driver"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_2"]
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Transient settings of every trial, chosen in Convergence of the trim trials. The step is held by
# the truncation-error control (reltol times trtol), and MAX_STEP only caps it in quiet stretches.
MAX_STEP = 200e-12
OPTIONS = "reltol=1e-4 trtol=1 klu"

# The trim and trim_range benches run most of CI's trials, so they lift the cap to 1 ns. On eight
# samples at ff_hot and eight at ss_cold that moved no trip point by more than 0.048 mV, where half
# the 200 ps cap moved them by 0.039 mV. The other benches keep MAX_STEP, so their figures stay put.
TRIM_MAX_STEP = 1e-9


def kit_cells(names):
    text = KIT_LIBRARY.read_text()
    out = []
    for name in names:
        start = text.find(f".subckt {name} ")
        if start < 0:
            raise SpiceError(f"{name} is not in {KIT_LIBRARY}")
        end = text.find(".ends", start)
        out.append(text[start:end + 5])
    return "\n".join(out) + "\n"


class Environment:
    """What signoff hands a command bench, read once."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                               "SIGNOFF_VCM", "SIGNOFF_FCLK", "SIGNOFF_CORNER") if k not in os.environ]
        if missing:
            raise SystemExit("missing " + ", ".join(missing))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = float(os.environ["SIGNOFF_VCM"])
        self.fclk = float(os.environ["SIGNOFF_FCLK"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "none")


class ComparatorTrials:
    """Each trial samples the input in one clock and decides in the next, as the converter's MSB is.

    Trials follow each other without a gap, one decision in two clocks against the converter's ten
    in sixteen. A second decision per trial, closer to the converter's activity, cost a third more
    time. make trim-shift holds the trials' trim ranges against those of whole conversions.
    """

    def __init__(self, env, log_name="ngspice.log", max_step=MAX_STEP, options=OPTIONS):
        self.env = env
        self.tclk = 1.0 / env.fclk
        self.ttrial = 2 * self.tclk
        self.trials = 0
        self.vdd = env.vdd
        self.code = None
        kit = env.folder / "kit_cells.spice"
        kit.write_text(kit_cells(KIT_CELLS))
        deck = (ROOT / "benches/comparator_trial.sp").read_text()
        deck = deck.replace("$HEADER", env.header).replace("$NETLIST", env.netlist).replace("$ROOT", str(ROOT))
        deck += f".include {kit}\n"
        if options:
            deck += f".options {options}\n"
        self.max_step = max_step
        self.spice = Ngspice(env.folder / log_name)
        self.spice.load(deck)
        self.spice.command("save v(q) v(qb)")
        self.spice.command("set num_threads=1")
        self.started = False
        self.inputs = None
        self.arrays = (0, 0)

    def _alter(self, source, value):
        self.spice.command(f"alter {source} dc = {value:.9g}")

    def set_trim(self, code):
        if not -32 <= code <= 31:
            raise ValueError(f"trim code {code} out of range")
        u = code + 32
        for k in range(6):
            self._alter(f"vtp{k}", self.vdd if (u >> k) & 1 else 0.0)
            self._alter(f"vtn{k}", 0.0 if (u >> k) & 1 else self.vdd)
        self.code = code

    def set_all_trim_on(self):
        for k in range(6):
            self._alter(f"vtp{k}", self.vdd)
            self._alter(f"vtn{k}", self.vdd)
        self.code = None

    def set_arrays(self, dac_p, dac_n):
        """Controls of the two arrays' drivers as the logic's dac_p and dac_n, each 0 or 1 on every bit.

        dac_p = 0 with dac_n = 1 puts every bottom plate of the p array at VREF and every one of the n
        array at ground, the converter's state late in a conversion of a full-scale negative input.
        """
        self._alter("vdacp", self.vdd if dac_p else 0.0)
        self._alter("vdacn", self.vdd if dac_n else 0.0)
        self.arrays = (dac_p, dac_n)

    def set_supply(self, vdd):
        self.vdd = vdd
        self._alter("vdda", vdd)
        if self.code is not None:
            self.set_trim(self.code)
        self.set_arrays(*self.arrays)

    def restart(self, vdd):
        """A new transient at this supply, from its own operating point, on the same circuit and mismatch draw.

        vtrim follows VDDA through a 0.44 us filter, so a supply stepped inside a transient would leave the
        trim drivers at the old supply for many trials.
        """
        self.spice.command("delete all")
        self.started = False
        self.trials = 0
        self.set_supply(vdd)

    def decide(self, differential):
        """One trial with inp - inn = differential around vcm; returns 1 if the comparator says inp > inn."""
        vcm = self.env.vcm
        inputs = (vcm + differential / 2, vcm - differential / 2)
        if inputs != self.inputs:
            self._alter("vinp", inputs[0])
            self._alter("vinn", inputs[1])
            self.inputs = inputs
        start = self.trials * self.ttrial
        self.trials += 1
        if self.started:
            self.spice.command("delete all")
        self.spice.command(f"stop when time > {self.trials * self.ttrial:.6e}")
        if not self.started:
            self.spice.command(f"tran {self.max_step:.4e} {10000 * self.ttrial:.6e} 0 {self.max_step:.4e}")
            self.started = True
        else:
            self.spice.command("resume")
        read_at = start + 2 * self.tclk - 0.3e-9
        q = self.spice.value_at("q", read_at)
        qb = self.spice.value_at("qb", read_at)
        high = 0.7 * self.vdd
        low = 0.3 * self.vdd
        if q > high and qb < low:
            return 1
        if q < low and qb > high:
            return 0
        raise SpiceError(f"undecided latch at {read_at:.4g} s: q = {q:.3f} V, qb = {qb:.3f} V")
