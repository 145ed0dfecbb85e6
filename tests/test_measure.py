"""Bench measurements against known answers."""

import math

import numpy as np
import pytest

from cinsar.measure import (
    MeasureError,
    bisect_trip,
    code_error_lsb,
    crossing_time,
    crossings,
    decision_time,
    largest_magnitude,
    logic_level,
    peak_to_peak,
    rail_drift,
    split_time,
    spread_lsb,
    value_at,
    window_mean,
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


# picks for the kick record
def test_crossings_in_window():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5) == pytest.approx([0.5, 2.5])
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", start=1.0, stop=4.0) == pytest.approx([2.5])
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", start=0.5, stop=2.5) == pytest.approx([0.5])
    assert crossings(TRIANGLE_T, TRIANGLE_V, 1.5) == []


@pytest.mark.parametrize(
    "t, v, level, edge, start, stop",
    [
        (TRIANGLE_T, TRIANGLE_V, 0.5, "up", None, None),
        (TRIANGLE_T, TRIANGLE_V, 0.5, "rise", 2.0, 1.0),
        (TRIANGLE_T, TRIANGLE_V, 0.5, "rise", math.nan, None),
        (TRIANGLE_T, TRIANGLE_V[:-1], 0.5, "rise", None, None),
        (TRIANGLE_T, [0.0, 1.0, math.nan, 1.0, 0.0], 0.5, "rise", None, None),
        ([0.0, 2.0, 1.0, 3.0, 4.0], TRIANGLE_V, 0.5, "rise", None, None),
    ],
)
def test_crossings_reject(t, v, level, edge, start, stop):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge, start, stop)


def test_value_at_interpolates():
    assert value_at(TRIANGLE_T, TRIANGLE_V, 0.25) == pytest.approx(0.25)
    assert value_at(TRIANGLE_T, TRIANGLE_V, 4.0) == pytest.approx(0.0)
    for when in (-0.1, 4.1, math.nan):
        with pytest.raises(MeasureError):
            value_at(TRIANGLE_T, TRIANGLE_V, when)


def test_window_mean_of_a_ramp():
    # v = t, so the mean from a to b is (a + b) / 2, with both ends between samples
    t = [0.0, 1.0, 2.0, 3.0]
    assert window_mean(t, t, 0.5, 2.5) == pytest.approx(1.5)
    assert window_mean(t, t, 0.2, 0.4) == pytest.approx(0.3)
    assert window_mean(TRIANGLE_T, TRIANGLE_V, 0.0, 4.0) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "v, start, stop",
    [
        ([0.0, 1.0, 2.0, 3.0], 2.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], 1.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], -1.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], 1.0, 3.5),
        ([0.0, math.nan, 2.0, 3.0], 0.5, 2.5),
        ([0.0, 1.0, 2.0], 0.5, 1.5),
    ],
)
def test_window_mean_rejects(v, start, stop):
    with pytest.raises(MeasureError):
        window_mean([0.0, 1.0, 2.0, 3.0], v, start, stop)


SPLIT_T = np.linspace(0.0, 4.0, 401)
TOGETHER = np.minimum(SPLIT_T, 1.0)
APART = TOGETHER + np.clip(SPLIT_T - 2.0, 0.0, None)


def test_split_time_either_order():
    # apart by (t - 2) from t = 2, so 0.25 apart at t = 2.25
    assert split_time(SPLIT_T, TOGETHER, APART, 0.25) == pytest.approx(2.25)
    assert split_time(SPLIT_T, APART, TOGETHER, 0.25) == pytest.approx(2.25)
    assert split_time(SPLIT_T, APART, TOGETHER, 0.25, after=3.0) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "a, b, threshold, after",
    [
        (TOGETHER, TOGETHER, 0.25, 0.0),
        (TOGETHER, APART, 3.0, 0.0),
        (TOGETHER, APART, 0.0, 0.0),
        (TOGETHER, APART, 0.25, 5.0),
        (TOGETHER, APART[:-1], 0.25, 0.0),
        (TOGETHER, np.where(SPLIT_T > 1.5, math.nan, APART), 0.25, 0.0),
    ],
)
def test_split_time_rejects(a, b, threshold, after):
    with pytest.raises(MeasureError):
        split_time(SPLIT_T, a, b, threshold, after)


def test_largest_magnitude_keeps_sign_in_either_order():
    assert largest_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert largest_magnitude([2.0, -3.0, 1.0][::-1]) == -3.0
    assert largest_magnitude([3.5, -3.0]) == 3.5
    assert largest_magnitude([-3.0, 3.5]) == 3.5
    for values in ([], [1.0, math.nan], ["a"]):
        with pytest.raises(MeasureError):
            largest_magnitude(values)


def test_logic_level():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 0.9, 1.8]
    assert logic_level(t, v, 0.1, 1.8) == 0
    assert logic_level(t, v, 1.9, 1.8) == 1
    for when, vdd in ((1.0, 1.8), (3.0, 1.8), (1.9, 0.0), (1.9, math.nan)):
        with pytest.raises(MeasureError):
            logic_level(t, v, when, vdd)
