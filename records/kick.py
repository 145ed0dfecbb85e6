#!/usr/bin/env python3
"""Top-plate kick at every comparator edge of the convert deck, against the trim trials' trip point."""
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from comparator_trial import Environment, kit_cells  # noqa: E402
from trim_shift import trial_trips  # noqa: E402

from cinsar.measure import (  # noqa: E402
    MeasureError,
    crossings,
    largest_magnitude,
    logic_level,
    read_conversions,
    split_time,
    value_at,
    window_mean,
)
from cinsar.spice import Ngspice, SpiceError  # noqa: E402

DECK = ROOT / "benches/convert.sp"

# First rising CLK edge after reset starts conversion 0, whose decisions come before the
# bootstrap capacitors have charged, so conversions 1 to 8 carry the eight inputs.
START = 42.5e-9
CONVERSIONS = range(1, 9)
DECISIONS = 10

BEFORE = 0.1e-9
KICK_AT = 0.3e-9
PLATE_TIMES = (0.1e-9, 0.2e-9, 0.5e-9)

# The integration window ends when x and y are 10% of VDDA apart. At ff_hot 5% or 20% moved its end
# by about 0.05 ns.
SPLIT_FRACTION = 0.1

BITS = (8, 7, 6, 5)
PLATES = [f"xdut.xdac{side}.{half}{bit}" for side in "pn" for half in "br" for bit in BITS]
GATES = [f"xdut.xdac{side}.upb{bit}" for side in "pn" for bit in BITS] + [f"xdut.dac_{side}{bit}" for side in "pn" for bit in BITS]
COMPARATOR = [f"xdut.xcmp.{node}" for node in ("p", "q", "x", "y", "tail")]
NODES = (["xdut.top_p", "xdut.top_n", "vref", "vref_src", "xdut.vload", "xdut.vbias", "xdut.cmp_clk", "xdut.cmp",
          "xdut.sample", "vinp", "vinn", "dvalid"]
         + [f"dout{bit}" for bit in range(10)] + COMPARATOR + PLATES + GATES)


def deck_text(env):
    """The convert deck's circuit and analysis line under the corner's header, without its control part."""
    text = DECK.read_text()
    parts = text.split("\n.control\n")
    if len(parts) != 2:
        raise SpiceError(f"{DECK} must hold exactly one .control block")
    circuit = parts[0]

    # signoff fills in $ROOT only in its own decks, so the logic's wrapper gets it here
    logic = env.folder / "cinsar_logic.spice"
    logic.write_text((ROOT / "rtl/cinsar_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    kit = env.folder / "kit_cells_top.spice"
    kit.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))

    replacements = {
        ".include $ROOT/cells/cinsar.spice":
            f".include {env.header}\n.include {env.netlist}\n.include {ROOT}/cells/cinsar.spice",
        ".include $ROOT/rtl/cinsar_logic.spice": f".include {logic}\n.include {kit}",
    }
    for old, new in replacements.items():
        if circuit.count(old) != 1:
            raise SpiceError(f"{DECK}: expected one line '{old}'")
        circuit = circuit.replace(old, new)
    if "$ROOT" in circuit:
        raise SpiceError(f"{DECK}: a $ROOT is left that this record does not fill in")
    if sum(line.startswith(".tran ") for line in circuit.splitlines()) != 1:
        raise SpiceError(f"{DECK}: expected one .tran line before .control")
    return circuit + "\n"


def simulate(env, nodes=NODES, name="kick"):
    """The convert deck with nodes saved, kept in name.npz beside name.log."""
    spice = Ngspice(env.folder / f"{name}.log")
    spice.load(deck_text(env))
    spice.command("set num_threads=1")
    spice.command("save " + " ".join(f"v({node})" for node in nodes))
    spice.command("run")
    waves = {"time": spice.vector("time")}
    for node in nodes:
        waves[node] = spice.vector(node)
    np.savez_compressed(env.folder / f"{name}.npz", **waves)
    return waves


@dataclass
class Edge:
    time: float
    before: float
    kick: float
    kick_mean: float
    window: float
    decision: int
    agrees: bool


def comparator_edges(t, cmp_clk, start, stop, vdd):
    """The ten rising comparator clock edges of one conversion's bits, without the shorted decision's in cycle 15."""
    edges = crossings(t, cmp_clk, vdd / 2, "rise", start, stop)
    if len(edges) != DECISIONS + 1:
        raise MeasureError(f"{len(edges)} comparator edges from {start:g} to {stop:g} s, expected {DECISIONS + 1}")
    return edges[:DECISIONS]


def edge_figures(t, differential, x, y, cmp_clk, latch, edge, trip, vdd):
    """Top plates before one edge, their kick after it, and the decision the latch took."""
    before = value_at(t, differential, edge - BEFORE)
    kick = value_at(t, differential, edge + KICK_AT) - before
    split = split_time(t, x, y, SPLIT_FRACTION * vdd, after=edge)
    kick_mean = window_mean(t, differential, edge, split) - before

    # The latch is read just before the comparator resets, where it holds the decision.
    reset = crossings(t, cmp_clk, vdd / 2, "fall", edge)
    if not reset:
        raise MeasureError(f"the comparator clock never falls after the edge at {edge:g} s")
    decision = logic_level(t, latch, reset[0] - BEFORE, vdd)
    return Edge(edge, before, kick, kick_mean, split - edge, decision, decision == int(before > trip))


def check_code(decisions, code):
    """The code presented at DVALID must be the ten latch decisions, MSB first."""
    if len(decisions) != DECISIONS:
        raise MeasureError(f"{len(decisions)} decisions, expected {DECISIONS}")
    assembled = sum(bit << (DECISIONS - 1 - k) for k, bit in enumerate(decisions))
    if assembled != code:
        raise MeasureError(f"latch decisions give code {assembled}, DOUT reads {code}")


def rises(t, waves, names, edge):
    return {name: [value_at(t, waves[name], edge + after) - value_at(t, waves[name], edge - BEFORE)
                   for after in PLATE_TIMES] for name in names}


def analyse(waves, trip, vdd, fclk):
    t = waves["time"]
    tconv = 16 / fclk
    differential = waves["xdut.top_p"] - waves["xdut.top_n"]
    found = read_conversions(t, waves["dvalid"], [waves[f"dout{bit}"] for bit in range(10)], waves["xdut.sample"],
                             waves["vinp"] - waves["vinn"], vdd)
    if len(found) != len(CONVERSIONS):
        raise MeasureError(f"expected {len(CONVERSIONS)} conversions, read {len(found)}")

    conversions = []
    for number, (vin, code) in zip(CONVERSIONS, found):
        start = START + number * tconv
        edges = [edge_figures(t, differential, waves["xdut.xcmp.x"], waves["xdut.xcmp.y"], waves["xdut.cmp_clk"],
                              waves["xdut.cmp"], edge, trip, vdd)
                 for edge in comparator_edges(t, waves["xdut.cmp_clk"], start, start + tconv, vdd)]
        check_code([edge.decision for edge in edges], code)
        conversions.append((number, vin, code, edges))
    return conversions


def print_conversions(conversions, trip):
    print(f"{'conv':>4} {'input V':>8} {'bit':>3} {'before mV':>10} {'-trip mV':>9} {'kick 0.3':>9} "
          f"{'kick win':>9} {'win ns':>6} {'dec':>3} {'agrees':>6}")
    for number, vin, code, edges in conversions:
        for k, edge in enumerate(edges):
            print(f"{number:>4} {vin:>+8.4f} {DECISIONS - 1 - k:>3} {1e3 * edge.before:>+10.3f} "
                  f"{1e3 * (edge.before - trip):>+9.3f} {1e3 * edge.kick:>+9.3f} {1e3 * edge.kick_mean:>+9.3f} "
                  f"{1e9 * edge.window:>6.2f} {edge.decision:>3} {'yes' if edge.agrees else 'NO':>6}")
    print()
    print(f"{'conv':>4} {'input V':>8} {'code':>5} {'largest kick 0.3 mV':>20} {'against':>8}")
    for number, vin, code, edges in conversions:
        largest = largest_magnitude([edge.kick for edge in edges])
        against = sum(not edge.agrees for edge in edges)
        print(f"{number:>4} {vin:>+8.4f} {code:>5} {1e3 * largest:>+20.3f} {against:>8}")


def print_rises(t, waves, conversions):
    """Plates, pull-up gates and the lines they hang on after the last edge of the full-scale conversions."""
    ends = {vin: edges[-1].time for _, vin, _, edges in conversions}
    chosen = [(label, ends[pick(ends)]) for label, pick in (("-1.08 V", min), ("+1.08 V", max))]
    groups = [("top plates and tail", ["xdut.top_p", "xdut.top_n", "xdut.xcmp.tail"]), ("bottom plates", PLATES),
              ("pull-up gates", GATES), ("reference and bias lines", ["vref", "vref_src", "xdut.vload", "xdut.vbias"])]
    for title, names in groups:
        print()
        print(f"{title}, rise in mV at " + ", ".join(f"{1e9 * after:.1f}" for after in PLATE_TIMES)
              + " ns after the last edge, from 0.1 ns before it")
        tables = {label: rises(t, waves, names, edge) for label, edge in chosen}
        print(f"{'node':<18}" + "".join(f"{label:>24}" for label, _ in chosen))
        for name in names:
            cells = ["".join(f"{1e3 * rise:>+8.2f}" for rise in tables[label][name]) for label, _ in chosen]
            print(f"{name:<18}" + "".join(cells))


def main():
    started = time.process_time()
    env = Environment()
    trip = trial_trips(env)[0]
    print(f"trip point from trip_zero_mv of benches/trim_range.py, run here at {env.corner}: {1e3 * trip:+.3f} mV")

    waves = simulate(env)
    conversions = analyse(waves, trip, env.vdd, env.fclk)
    print_conversions(conversions, trip)
    print_rises(waves["time"], waves, conversions)

    wrong = [edge.before - trip for _, _, _, edges in conversions for edge in edges if not edge.agrees]
    kicks = [edge.kick for _, _, _, edges in conversions for edge in edges]
    print()
    print(f"trip_zero_mv = {1e3 * trip:.3f}")
    print(f"wrong_way = {len(wrong)}")
    if wrong:
        print(f"wrong_way_min_mv = {1e3 * min(abs(value) for value in wrong):.3f}")
        print(f"wrong_way_max_mv = {1e3 * max(abs(value) for value in wrong):.3f}")
    print(f"largest_kick_mv = {1e3 * largest_magnitude(kicks):.3f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
