"""Bench measurements against known answers."""

import math

import numpy as np
import pytest

from cinsar.measure import (
    MeasureError,
    bisect_trip,
    code_error_lsb,
    crossing_time,
    decision_time,
    peak_to_peak,
    rail_drift,
    spread_lsb,
)

NS = 1e-9


# code error against the fitted line
def test_code_error_straight_line_is_zero():
    inputs = [-0.6 + 0.2 * k for k in range(7)]
    codes = [212 + 100 * k for k in range(7)]
    assert code_error_lsb(inputs, codes) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [5, -5])
def test_code_error_middle_bump(bump):
    # a bump at the middle of a symmetric sweep leaves the slope alone and lifts the line by bump/5
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4]
    codes = [100, 200, 300 + bump, 400, 500]
    assert code_error_lsb(inputs, codes) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(6, -2), (-2, 6)])
def test_code_error_picks_worst(first, second):
    inputs = np.linspace(0.0, 1.2, 7)
    codes = np.array([50 + 150 * k for k in range(7)])
    codes[1] += first
    codes[5] += second
    slope, intercept = np.polyfit(inputs, codes, 1)
    expected = np.max(np.abs(codes - (slope * inputs + intercept)))
    assert expected > 4.0
    assert code_error_lsb(inputs, codes) == pytest.approx(expected, abs=1e-9)
    assert code_error_lsb(inputs[::-1], codes[::-1]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, codes",
    [
        ([0.0, 0.1, 0.2], [1, 2]),
        ([0.0, 0.1], [1, 2]),
        ([0.0, math.nan, 0.2], [1, 2, 3]),
        ([0.0, 0.1, 0.2], [1, math.nan, 3]),
        ([0.0, 0.1, 0.2], [1, 2, 1024]),
        ([0.0, 0.1, 0.2], [-1, 2, 3]),
        ([0.0, 0.1, 0.2], [1, 2.5, 3]),
        ([0.0, 0.1, 0.2], [1, None, 3]),
        ([0.0, 0.1, 0.2], ["1", "2", "3"]),
        ([0.1, 0.1, 0.1], [1, 2, 3]),
    ],
)
def test_code_error_rejects(inputs, codes):
    with pytest.raises(MeasureError):
        code_error_lsb(inputs, codes)


# peak to peak
def test_peak_to_peak_both_orders():
    assert peak_to_peak([0.3, -0.2, 0.1]) == pytest.approx(0.5)
    assert peak_to_peak([0.1, -0.2, 0.3]) == pytest.approx(0.5)
    assert peak_to_peak([-0.2, 0.3]) == pytest.approx(0.5)
    assert peak_to_peak([2.0]) == 0.0


@pytest.mark.parametrize("values", [[], [math.nan], [1.0, math.inf], [1.0, None], "abc", [[1.0, 2.0]]])
def test_peak_to_peak_rejects(values):
    with pytest.raises(MeasureError):
        peak_to_peak(values)


# threshold crossings
TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_crossing_interpolates():
    assert crossing_time([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.25) == pytest.approx(1.25)


def test_crossing_edges_and_after():
    assert crossing_time(TRIANGLE_T, TRIANGLE_V, 0.8, "rise") == pytest.approx(0.8)
    assert crossing_time(TRIANGLE_T, TRIANGLE_V, 0.8, "fall") == pytest.approx(1.2)
    assert crossing_time(TRIANGLE_T, TRIANGLE_V, 0.8, "rise", after=1.0) == pytest.approx(2.8)
    assert crossing_time(TRIANGLE_T, TRIANGLE_V, 0.8, "fall", after=1.5) == pytest.approx(3.2)


def test_crossing_on_a_sample():
    assert crossing_time([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5) == pytest.approx(1.0)
    assert crossing_time([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.5, "fall") == pytest.approx(1.0)


@pytest.mark.parametrize(
    "t, v, level, edge, after",
    [
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "fall", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.5, "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "rise", 1.5),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "up", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.5], 0.25, "rise", 0.0),
        ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 0.25, "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.25, "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], math.nan, "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], None, "rise", 0.0),
        ([0.0], [0.0], 0.0, "rise", 0.0),
    ],
)
def test_crossing_rejects(t, v, level, edge, after):
    with pytest.raises(MeasureError):
        crossing_time(t, v, level, edge, after)


# comparator decision time
def wave(points, t):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * NS, values)


T = np.linspace(0.0, 5.0, 5001) * NS
VDD = 1.8
CLK = wave([(0, 1.8), (0.5, 1.8), (0.6, 0), (1.0, 0), (1.1, 1.8), (2.5, 1.8), (2.6, 0), (3.0, 0), (3.1, 1.8), (5, 1.8)], T)
RISE = wave([(0, 1.8), (0.2, 1.8), (0.3, 0), (1.2, 0), (1.4, 1.8), (5, 1.8)], T)
FALL = wave([(0, 0), (0.2, 0), (0.3, 1.8), (1.3, 1.8), (1.7, 0), (5, 0)], T)


def test_decision_time_first_output():
    # clock at 1.05 ns, q through 0.9 V at 1.3 ns, qb at 1.5 ns
    assert decision_time(T, CLK, RISE, FALL, VDD) == pytest.approx(0.25 * NS, abs=1e-3 * NS)
    assert decision_time(T, CLK, FALL, RISE, VDD) == pytest.approx(0.25 * NS, abs=1e-3 * NS)


def test_decision_time_falling_output_first():
    early_fall = wave([(0, 1.8), (1.1, 1.8), (1.2, 0), (5, 0)], T)
    assert decision_time(T, CLK, RISE, early_fall, VDD) == pytest.approx(0.1 * NS, abs=1e-3 * NS)
    assert decision_time(T, CLK, early_fall, RISE, VDD) == pytest.approx(0.1 * NS, abs=1e-3 * NS)


def test_decision_time_after():
    # second clock at 3.05 ns, q through 0.9 V at 3.4 ns
    second = wave([(0, 0), (3.2, 0), (3.6, 1.8), (5, 1.8)], T)
    flat = np.full_like(T, 1.8)
    assert decision_time(T, CLK, second, flat, VDD, after=2.0 * NS) == pytest.approx(0.35 * NS, abs=1e-3 * NS)
    with pytest.raises(MeasureError, match="no decision"):
        decision_time(T, CLK, RISE, FALL, VDD, after=2.0 * NS)


@pytest.mark.parametrize(
    "clk, out_p, out_n, vdd",
    [
        (CLK, np.zeros_like(T), np.full_like(T, 1.8), VDD),
        (np.zeros_like(T), RISE, FALL, VDD),
        (CLK, RISE, FALL, 0.0),
        (CLK, RISE, FALL, math.nan),
        (CLK, RISE, FALL, None),
        (CLK, RISE[:-1], FALL, VDD),
        (CLK, np.where(T > 1.25 * NS, math.nan, RISE), FALL, VDD),
    ],
)
def test_decision_time_rejects(clk, out_p, out_n, vdd):
    with pytest.raises(MeasureError):
        decision_time(T, clk, out_p, out_n, vdd)



# rail drift between decisions
RAIL_T = np.linspace(0.0, 100.0, 1001) * NS
SAG = 0.8 - 2e-3 * RAIL_T / (100 * NS)


def test_rail_drift_known_sag():
    # 2 mV over 100 ns, read at 10 and 90 ns
    assert rail_drift(RAIL_T, SAG, [10 * NS, 50 * NS, 90 * NS]) == pytest.approx(-1.6e-3, abs=1e-6)
    assert rail_drift(RAIL_T, SAG[::-1], [10 * NS, 50 * NS, 90 * NS]) == pytest.approx(1.6e-3, abs=1e-6)


def test_rail_drift_picks_largest_move():
    bump = 0.8 + np.where(np.abs(RAIL_T - 40 * NS) < 5 * NS, 3e-3, 0.0) - np.where(RAIL_T > 80 * NS, 1e-3, 0.0)
    assert rail_drift(RAIL_T, bump, [10 * NS, 40 * NS, 90 * NS]) == pytest.approx(3e-3, abs=1e-6)
    assert rail_drift(RAIL_T, bump, [10 * NS, 90 * NS, 40 * NS]) == pytest.approx(3e-3, abs=1e-6)


@pytest.mark.parametrize(
    "v, times",
    [
        (SAG, [10 * NS]),
        (SAG, [10 * NS, 120 * NS]),
        (SAG[:-1], [10 * NS, 50 * NS]),
        (np.where(RAIL_T > 30 * NS, math.nan, SAG), [10 * NS, 50 * NS]),
        (SAG, ["a", "b"]),
    ],
)
def test_rail_drift_rejects(v, times):
    with pytest.raises(MeasureError):
        rail_drift(RAIL_T, v, times)


# trip point by bisection
@pytest.mark.parametrize("trip", [12.3e-3, -12.3e-3])
def test_bisect_finds_trip(trip):
    calls = []

    def decide(v):
        calls.append(v)
        return int(v > trip)

    found = bisect_trip(decide, -0.1, 0.1, 1e-5)
    assert abs(found - trip) <= 0.5e-5
    assert len(calls) <= math.ceil(math.log2(0.2 / 1e-5)) + 2


def test_bisect_falling_decision():
    assert bisect_trip(lambda v: int(v < 3e-3), -0.01, 0.01, 5e-8) == pytest.approx(3e-3, abs=2.5e-8)


@pytest.mark.parametrize(
    "decide, lo, hi, tol",
    [
        (lambda v: int(v > 0.2), -0.1, 0.1, 1e-5),
        (lambda v: int(v > -0.2), -0.1, 0.1, 1e-5),
        (lambda v: 2 * int(v > 0), -0.1, 0.1, 1e-5),
        (lambda v: None, -0.1, 0.1, 1e-5),
        (lambda v: 0.5, -0.1, 0.1, 1e-5),
        (lambda v: "1" if v > 0 else "0", -0.1, 0.1, 1e-5),
        (lambda v: None if abs(v) < 0.05 else int(v > 0), -0.1, 0.1, 1e-5),
        (lambda v: int(v > 0), 0.1, -0.1, 1e-5),
        (lambda v: int(v > 0), -0.1, 0.1, 0.0),
        (lambda v: int(v > 0), math.nan, 0.1, 1e-5),
    ],
)
def test_bisect_rejects(decide, lo, hi, tol):
    with pytest.raises(MeasureError):
        bisect_trip(decide, lo, hi, tol)


# ripple spread
def test_spread_picks_worst_input():
    groups = [[512, 513, 512], [600, 604, 601], [100, 100]]
    assert spread_lsb(groups) == 4
    assert spread_lsb(groups[::-1]) == 4
    assert spread_lsb([[604, 600], [512, 513]]) == 4
    assert spread_lsb({0.1: [512, 512], 0.5: [700.0, 702.0, 701.0]}) == 2
    assert spread_lsb({0.5: [700, 702], 0.1: [512, 512]}) == 2


@pytest.mark.parametrize(
    "codes",
    [[], {}, [[]], [[512, None]], [[512, 1024]], {0.1: [512, math.nan]}, [512, 513], [[512.5, 512]], ["abc"]],
)
def test_spread_rejects(codes):
    with pytest.raises(MeasureError):
        spread_lsb(codes)
