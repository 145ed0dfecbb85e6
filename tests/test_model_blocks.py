"""The model's block-run arithmetic: array steps, the committed array's units and the deck header."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_agreement  # noqa: E402
import model_blocks as mb  # noqa: E402

from model.run import ArrayCapacitors  # noqa: E402

UNIT = 9.2e-15
VREF = 1.2
TCLK = 12.5e-9


def nominal_array(down_scale=1.0):
    down = [UNIT] + [UNIT * 2 ** (k - 1) * down_scale for k in range(1, 9)] + [UNIT]
    up = [0.0] + [UNIT * 2 ** (k - 1) for k in range(1, 9)]
    return ArrayCapacitors(down, up)


def synthetic_tops(array_p, array_n, cpar_p, cpar_n, gain, cubic, offset=0.0):
    """Top plates of the array-step deck for an ideal comparator, sampled every 0.1 ns."""
    totals = {"p": sum(array_p.down) + sum(array_p.up) + cpar_p, "n": sum(array_n.down) + sum(array_n.up) + cpar_n}
    arrays = {"p": array_p, "n": array_n}
    frame = mb.FRAME_CYCLES * TCLK
    time = np.arange(0, len(mb.FRAMES) * frame, 0.1e-9)
    tops = {"p": np.zeros_like(time), "n": np.zeros_like(time)}
    for index, vd in enumerate(mb.FRAMES):
        held = offset + gain * vd + cubic * vd ** 3 / 4
        level = {"p": 0.6 + held / 2, "n": 0.6 - held / 2}
        changes = [(index * frame, dict(level))]
        for position, (higher, bit) in enumerate(mb._frame_order(vd)[:mb.FITTED_BITS]):
            lower = "n" if higher == "p" else "p"
            level[higher] -= VREF * arrays[higher].down[bit] / totals[higher]
            level[lower] += VREF * arrays[lower].up[bit] / totals[lower]
            changes.append((index * frame + (5 + position) * TCLK, dict(level)))
        for start, values in changes:
            mask = time >= start
            for side in "pn":
                tops[side][mask] = values[side]
    return time, tops["p"], tops["n"]


@pytest.mark.parametrize("cpar_p, cpar_n", [(0.30e-12, 0.32e-12), (0.32e-12, 0.30e-12)])
def test_steps_give_back_parasitic_gain_and_cubic(cpar_p, cpar_n):
    array_p, array_n = nominal_array(), nominal_array(1.01)
    time, top_p, top_n = synthetic_tops(array_p, array_n, cpar_p, cpar_n, 0.993, -0.004, offset=1e-3)
    steps = mb.fit_steps(time, top_p, top_n, TCLK, VREF, array_p, array_n)
    assert steps.cpar_p == pytest.approx(cpar_p, rel=1e-6)
    assert steps.cpar_n == pytest.approx(cpar_n, rel=1e-6)
    assert steps.gain == pytest.approx(0.993, rel=1e-9)
    assert steps.cubic == pytest.approx(-0.004, rel=1e-6)


def test_steps_that_move_the_wrong_way_fail():
    array = nominal_array()
    time, top_p, top_n = synthetic_tops(array, array, 0.3e-12, 0.3e-12, 0.99, 0.0)
    with pytest.raises(mb.BlockError):
        mb.fit_steps(time, top_n, top_p, TCLK, VREF, array, array)


def test_units_of_the_committed_array():
    found = mb.units()
    assert sum(1 for kind, _, _ in found if kind == "down") == 256
    assert sum(1 for kind, _, _ in found if kind == "up") == 255
    assert sum(1 for kind, _, _ in found if kind == "fixed") == 1


def test_deck_header_stops_at_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.include models.spice\n.param vdd=1.8\n.include cells.spice\nV1 a 0 1\n")
    assert model_agreement.deck_header(tmp_path) == "* title\n.include models.spice\n.param vdd=1.8\n"
    (tmp_path / "run.sp").write_text("* title\n.include models.spice\n")
    with pytest.raises(mb.BlockError):
        model_agreement.deck_header(tmp_path)


class SupplyComparator:
    """Trials whose trip point moves linearly with the supply of the transient in progress."""

    def __init__(self, trip_at_18, slope):
        self.trip_at_18 = trip_at_18
        self.slope = slope
        self.vdd = 1.8
        self.restarts = []
        self.code = None

    def restart(self, vdd):
        self.vdd = vdd
        self.restarts.append(vdd)

    def set_trim(self, code):
        self.code = code

    def decide(self, differential):
        return int(differential > self.trip_at_18 + self.slope * (self.vdd - 1.8))


@pytest.mark.parametrize("slope", [0.26e-3, -5e-3, 20e-3])
def test_supply_slope_restarts_at_each_end_and_gives_back_the_slope(slope):
    trials = SupplyComparator(0.7e-3, slope)
    measured, trips = mb.supply_slope(trials, 0, 0.7e-3)
    assert trials.restarts == [1.62, 1.98] and trials.code == 0
    assert measured == pytest.approx(slope, abs=2 * mb.SLOPE_TOLERANCE_V / 0.36)
    assert trips[1.98] - trips[1.62] == pytest.approx(0.36 * slope, abs=2 * mb.SLOPE_TOLERANCE_V)
