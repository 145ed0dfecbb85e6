"""Edge figures of the kick record on made-up comparator waveforms."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import kick  # noqa: E402

from cinsar.measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.8
T = np.linspace(0.0, 10.0, 10001) * NS


def ramp(points):
    times, values = zip(*points)
    return np.interp(T, np.array(times) * NS, values)


# comparator edge at 2.05 ns, reset at 8.05 ns
CMP_CLK = ramp([(0, 0), (2.0, 0), (2.1, VDD), (8.0, VDD), (8.1, 0), (10, 0)])

# 1 mV on the top plates, 3 mV from 2.2 ns on
DIFFERENTIAL = np.where(T < 2.2 * NS, 1e-3, 3e-3)

# y leaves x at 1 V/ns from 2.5 ns, so 0.18 V apart at 2.68 ns
X = ramp([(0, 0), (2.1, 0), (2.5, 0.3), (10, 0.3)])
Y = X + ramp([(0, 0), (2.5, 0), (4.5, 2.0), (10, 2.0)])
LATCH_HIGH = np.full_like(T, VDD)


def figures(differential=DIFFERENTIAL, x=X, y=Y, latch=LATCH_HIGH, trip=0.5e-3):
    return kick.edge_figures(T, differential, x, y, CMP_CLK, latch, 2.05 * NS, trip, VDD)


def test_edge_figures_known_step():
    edge = figures()
    assert edge.time == pytest.approx(2.05 * NS)
    assert edge.before == pytest.approx(1e-3)
    assert edge.kick == pytest.approx(2e-3)
    assert edge.window == pytest.approx(0.63 * NS, abs=1e-3 * NS)

    # 2 mV over 0.48 of the 0.63 ns window
    assert edge.kick_mean == pytest.approx(2e-3 * 0.48 / 0.63, rel=1e-2)
    assert edge.decision == 1
    assert edge.agrees


def test_edge_against_the_trip_point():
    assert not figures(trip=1.5e-3).agrees
    low = figures(latch=np.zeros_like(T), trip=1.5e-3)
    assert low.decision == 0
    assert low.agrees


@pytest.mark.parametrize(
    "changes",
    [
        {"differential": np.where(T > 2.3 * NS, math.nan, DIFFERENTIAL)},
        {"latch": np.full_like(T, VDD / 2)},
        {"y": X},
        {"x": X[:-1]},
    ],
)
def test_edge_figures_reject(changes):
    with pytest.raises(MeasureError):
        figures(**changes)


def pulses(count):
    clock = np.zeros_like(T)
    for k in range(count):
        clock[(T >= (0.5 + 0.8 * k) * NS) & (T < (0.9 + 0.8 * k) * NS)] = VDD
    return clock


def test_ten_bit_edges_and_the_shorted_decision():
    edges = kick.comparator_edges(T, pulses(11), 0.0, 10 * NS, VDD)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(0.5 * NS, abs=1e-3 * NS)
    assert edges[-1] == pytest.approx((0.5 + 0.8 * 9) * NS, abs=1e-3 * NS)
    for count in (10, 12):
        with pytest.raises(MeasureError):
            kick.comparator_edges(T, pulses(count), 0.0, 10 * NS, VDD)


def test_code_from_decisions():
    kick.check_code([1, 0, 0, 0, 0, 0, 0, 0, 0, 1], 513)
    for decisions, code in (([1, 0, 0, 0, 0, 0, 0, 0, 0, 1], 512), ([1, 0, 0], 4)):
        with pytest.raises(MeasureError):
            kick.check_code(decisions, code)
