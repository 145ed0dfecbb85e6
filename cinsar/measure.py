"""Measurements shared by the Cinsar testbenches."""

import math
from collections.abc import Callable, Mapping

import numpy as np

CODE_MAX = 1023


class MeasureError(ValueError):
    pass


def _samples(values, name: str) -> np.ndarray:
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name}: expected numbers, got {array.dtype} data")
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a flat sequence, got shape {array.shape}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _codes(values, name: str) -> np.ndarray:
    codes = _samples(values, name)
    if np.any(codes != np.round(codes)):
        raise MeasureError(f"{name}: codes must be whole numbers")
    if np.any((codes < 0) | (codes > CODE_MAX)):
        raise MeasureError(f"{name}: code outside 0..{CODE_MAX}")
    return codes


def _number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name}: must be finite, got {value!r}")
    return float(value)


def code_error_lsb(inputs_v, codes) -> float:
    """Largest distance in LSB of any code from the least-squares line of code against input."""
    inputs = _samples(inputs_v, "inputs_v")
    output = _codes(codes, "codes")
    if inputs.size != output.size:
        raise MeasureError(f"{inputs.size} inputs but {output.size} codes")
    if inputs.size < 3:
        raise MeasureError(f"a line fit needs at least 3 points, got {inputs.size}")
    if np.ptp(inputs) == 0:
        raise MeasureError("every input is the same, so no line can be fitted")

    # fit about the mean input
    centred = inputs - inputs.mean()
    slope = np.dot(centred, output - output.mean()) / np.dot(centred, centred)
    fit = output.mean() + slope * centred
    return float(np.max(np.abs(output - fit)))


def peak_to_peak(values) -> float:
    samples = _samples(values, "values")
    if samples.size == 0:
        raise MeasureError("values: empty")
    return float(samples.max() - samples.min())


def _waveform(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    time = _samples(t, "t")
    wave = _samples(v, name)
    if time.size != wave.size:
        raise MeasureError(f"{time.size} time points but {wave.size} samples of {name}")
    if time.size < 2:
        raise MeasureError(f"{name}: a crossing needs at least 2 samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("t must not decrease")
    return time, wave


def _all_crossings(time, wave, level: float, edge: str) -> np.ndarray:
    before, behind = wave[:-1], wave[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (behind >= level))
    elif edge == "fall":
        hits = np.flatnonzero((before > level) & (behind <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # interpolate inside each crossing segment
    start = time[hits]
    return start + (level - wave[hits]) * (time[hits + 1] - start) / (wave[hits + 1] - wave[hits])


def _first_crossing(time, wave, level: float, edge: str, after: float) -> float | None:
    times = _all_crossings(time, wave, level, edge)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def crossing_time(t, v, level, edge: str = "rise", after: float = 0.0) -> float:
    """First time v crosses level on the given edge at or after `after`, linearly interpolated."""
    time, wave = _waveform(t, v, "v")
    level = _number(level, "level")
    after = _number(after, "after")
    found = _first_crossing(time, wave, level, edge, after)
    if found is None:
        raise MeasureError(f"v never crosses {level:g} on a {edge} edge after t = {after:g}")
    return found


def crossings(t, v, level, edge: str = "rise", start=None, stop=None) -> list[float]:
    """Every time v crosses level on the given edge from start up to (not including) stop."""
    time, wave = _waveform(t, v, "v")
    level = _number(level, "level")
    start = time[0] if start is None else _number(start, "start")
    stop = math.inf if stop is None else _number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"window must have start < stop, got {start:g} and {stop:g}")
    times = _all_crossings(time, wave, level, edge)
    return [float(found) for found in times[(times >= start) & (times < stop)]]


def value_at(t, v, when) -> float:
    """v at time when, linearly interpolated; a time outside the waveform fails."""
    time, wave = _waveform(t, v, "v")
    when = _number(when, "when")
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"t = {when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, wave))


def window_mean(t, v, start, stop) -> float:
    """Time average of v from start to stop, trapezoidal over the samples and the interpolated ends."""
    time, wave = _waveform(t, v, "v")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"window must have start < stop, got {start:g} and {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def split_time(t, a, b, threshold, after: float = 0.0) -> float:
    """First time at or after `after` when a and b are threshold apart, in either order."""
    time, first = _waveform(t, a, "a")
    second = _waveform(time, b, "b")[1]
    threshold = _number(threshold, "threshold")
    after = _number(after, "after")
    if threshold <= 0:
        raise MeasureError(f"threshold must be positive, got {threshold:g}")
    apart = np.abs(first - second)
    if after > time[-1]:
        raise MeasureError(f"after = {after:g} s lies beyond the waveform")
    if np.interp(after, time, apart) >= threshold:
        return after
    found = _first_crossing(time, apart, threshold, "rise", after)
    if found is None:
        raise MeasureError(f"a and b never come {threshold:g} apart after t = {after:g}")
    return found


def largest_magnitude(values) -> float:
    """The value farthest from zero, with its sign; the earlier one wins a tie."""
    samples = _samples(values, "values")
    if samples.size == 0:
        raise MeasureError("values: empty")
    return float(samples[np.argmax(np.abs(samples))])


def logic_level(t, v, when, vdd) -> int:
    """1 or 0 for a node above 70% or below 30% of vdd at time when; anything between fails."""
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    level = value_at(t, v, when)
    if level > 0.7 * vdd:
        return 1
    if level < 0.3 * vdd:
        return 0
    raise MeasureError(f"undecided level {level:.3f} V at t = {when:g} s")


def decision_time(t, clk, out_p, out_n, vdd, after: float = 0.0) -> float:
    """Seconds from clk rising through vdd/2 to the first latch output crossing vdd/2."""
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    half = vdd / 2
    time, clock = _waveform(t, clk, "clk")
    outputs = {name: _waveform(t, wave, name)[1] for name, wave in (("out_p", out_p), ("out_n", out_n))}

    start = crossing_time(time, clock, half, "rise", after)

    # Either output may move, in either direction, because the latch holds its last state.
    crossings = [
        found
        for wave in outputs.values()
        for edge in ("rise", "fall")
        if (found := _first_crossing(time, wave, half, edge, start)) is not None
    ]
    if not crossings:
        raise MeasureError(
            f"no decision: neither out_p nor out_n crosses {half:g} V after the clock edge at {start:g} s"
        )
    return min(crossings) - start


def rail_drift(t, v, times) -> float:
    """Largest move of v at the given times away from its value at the first of them, signed."""
    time, wave = _waveform(t, v, "v")
    points = _samples(times, "times")
    if points.size < 2:
        raise MeasureError(f"a drift needs at least 2 times, got {points.size}")
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError(f"times run from {points.min():g} to {points.max():g} s, outside the waveform")
    values = np.interp(points, time, wave)
    moves = values - values[0]
    return float(moves[np.argmax(np.abs(moves))])


def _decide(decide: Callable[[float], int], value: float) -> int:
    decision = decide(value)
    integral = isinstance(decision, (int, np.integer, np.bool_))
    if not integral or decision not in (0, 1):
        raise MeasureError(f"decision at {value:g} is {decision!r}, expected 0 or 1")
    return int(decision)


def bisect_trip(decide: Callable[[float], int], lo, hi, tol) -> float:
    """Input where a monotonic 0/1 decision changes, to within tol/2."""
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    tol = _number(tol, "tol")
    if not lo < hi:
        raise MeasureError(f"bracket must have lo < hi, got {lo:g} and {hi:g}")
    if tol <= 0:
        raise MeasureError(f"tol must be positive, got {tol:g}")

    low_side = _decide(decide, lo)
    if _decide(decide, hi) == low_side:
        raise MeasureError(f"no trip between {lo:g} and {hi:g}: the decision is {low_side} at both ends")

    steps = max(0, math.ceil(math.log2((hi - lo) / tol)))
    for _ in range(steps):
        middle = 0.5 * (lo + hi)
        if _decide(decide, middle) == low_side:
            lo = middle
        else:
            hi = middle
    return 0.5 * (lo + hi)


def spread_lsb(codes) -> int:
    """Worst peak-to-peak code over the inputs, from repeated conversions at each input."""
    groups = list(codes.items()) if isinstance(codes, Mapping) else list(enumerate(codes))
    if not groups:
        raise MeasureError("codes: no inputs")
    worst = 0
    for key, group in groups:
        values = _codes(group, f"codes at input {key!r}")
        if values.size == 0:
            raise MeasureError(f"codes at input {key!r}: empty")
        worst = max(worst, int(values.max() - values.min()))
    return worst


def read_conversions(t, dvalid, bits, sample, vdiff, vdd):
    """Codes presented at each DVALID pulse, with the differential input of the conversion that made them.

    bits lists the DOUT waveforms LSB first. Each code is read in the middle of its DVALID pulse, and its
    input is the one present in the last sample point before sample fell (the end of tracking). The
    point at the edge itself is skipped, because the switch's turn-off kicks the source side.
    """
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    half = vdd / 2
    time, valid = _waveform(t, dvalid, "dvalid")
    lines = [_waveform(time, bit, f"dout{k}")[1] for k, bit in enumerate(bits)]
    if len(lines) != 10:
        raise MeasureError(f"expected 10 DOUT bits, got {len(lines)}")
    track = _waveform(time, sample, "sample")[1]
    difference = _waveform(time, vdiff, "vdiff")[1]

    high = valid > half
    starts = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    ends = np.flatnonzero(~high[1:] & high[:-1]) + 1
    ends = ends[ends > starts[0]] if starts.size else ends
    falls = np.flatnonzero((track[:-1] > half) & (track[1:] <= half)) + 1

    conversions = []
    for start, end in zip(starts, ends):
        middle = (start + end - 1) // 2
        code = sum(int(line[middle] > half) << k for k, line in enumerate(lines))
        previous = falls[falls < start]
        if previous.size == 0:
            raise MeasureError(f"DVALID at {time[start]:g} s has no tracking edge before it")
        conversions.append((float(difference[max(previous[-1] - 1, 0)]), code))
    return conversions
