"""Tone and harmonic figures of coherently sampled records, rectangular window."""

import math
import operator

import numpy as np

from cinsar.measure import MeasureError, _samples

# A fundamental below this fraction of the record's peak-to-peak swing is taken as no tone at all,
# so that a constant or garbled record raises instead of giving ratios of rounding noise.
TONE_FLOOR = 1e-6


def _record(record) -> np.ndarray:
    samples = _samples(record, "record")
    if samples.size < 4:
        raise MeasureError(f"record: needs at least 4 points, got {samples.size}")
    return samples


def _cycles(cycles, size: int) -> int:
    if isinstance(cycles, (bool, np.bool_)):
        raise MeasureError(f"cycles must be an integer, got {cycles!r}")
    try:
        count = operator.index(cycles)
    except TypeError:
        raise MeasureError(f"cycles must be an integer, got {cycles!r}") from None
    if not 1 <= count <= size // 2 - 1:
        raise MeasureError(f"cycles must lie in 1..{size // 2 - 1} for {size} points, got {count}")
    return count


def _orders(orders) -> list[int]:
    try:
        chosen = [operator.index(order) for order in orders]
    except TypeError:
        raise MeasureError(f"orders must be positive integers, got {orders!r}") from None
    if not chosen or min(chosen) < 1 or any(isinstance(order, (bool, np.bool_)) for order in orders):
        raise MeasureError(f"orders must be positive integers, got {orders!r}")
    return chosen


def _folded(order: int, cycles: int, size: int) -> tuple[int, bool]:
    """Bin where a harmonic lands after aliasing, and whether it came down mirrored."""
    place = order * cycles % size
    if place > size // 2:
        return size - place, True
    return place, False


def _spectrum(samples: np.ndarray, tone: int) -> np.ndarray:
    """Peak amplitude per bin (2|X|/N), after checking that the tone's bin holds a tone."""
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    swing = float(np.ptp(samples))
    if swing == 0 or abs(spectrum[tone]) <= TONE_FLOOR * swing:
        raise MeasureError(f"record: no tone in bin {tone}")
    return spectrum


def phasors(record, cycles, orders=(1, 2, 3)) -> list[complex]:
    """Complex amplitude P of each harmonic k, the component being Re(P exp(j k w t)) before aliasing."""
    samples = _record(record)
    size = samples.size
    count = _cycles(cycles, size)
    chosen = _orders(orders)

    # every order must own a bin other than DC and Nyquist
    places = {}
    for order in sorted(set(chosen) | {1}):
        place, mirrored = _folded(order, count, size)
        if place == 0 or 2 * place == size:
            raise MeasureError(f"harmonic {order} of {count} cycles in {size} points aliases onto DC or Nyquist")
        if place in places:
            raise MeasureError(f"harmonics {places[place][0]} and {order} both land in bin {place}")
        places[place] = (order, mirrored)
    by_order = {order: (place, mirrored) for place, (order, mirrored) in places.items()}

    spectrum = _spectrum(samples, by_order[1][0])

    result = []
    for order in chosen:
        place, mirrored = by_order[order]
        value = complex(spectrum[place])
        result.append(value.conjugate() if mirrored else value)
    return result


def harmonics(record, cycles, orders=(1, 2, 3)) -> list[float]:
    """Peak amplitude of the tone and its harmonics, in the record's unit."""
    return [abs(value) for value in phasors(record, cycles, orders)]


def sndr_db(record, cycles) -> float:
    """Tone power over the power of every other bin except DC, in dB."""
    samples = _record(record)
    size = samples.size
    count = _cycles(cycles, size)
    if math.gcd(count, size) != 1:
        raise MeasureError(f"{count} cycles in {size} points share a factor, so codes repeat in phase")

    # power per bin, a Nyquist component carrying half the peak reading
    power = np.abs(_spectrum(samples, count)) ** 2 / 2
    if size % 2 == 0:
        power[-1] /= 2
    signal = power[count]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("record: no noise or distortion at all, so the SNDR has no value")
    return float(10 * math.log10(signal / rest))
