"""Known answers and refused inputs of the spectrum figures."""

import math

import numpy as np
import pytest

from cinsar.measure import MeasureError
from cinsar.spectrum import harmonics, phasors, sndr_db


def tone(size, cycles, parts, offset=0.0):
    """Sampled sum of amplitude * cos(k theta + phase) over (k, amplitude, phase)."""
    theta = 2 * np.pi * cycles * np.arange(size) / size
    return offset + sum(amplitude * np.cos(order * theta + phase) for order, amplitude, phase in parts)


def test_tone_with_second_and_third():
    record = tone(1024, 31, [(1, 0.5, 0.3), (2, 1e-3, -1.1), (3, 2e-4, 2.0)], offset=0.6)
    assert harmonics(record, 31) == pytest.approx([0.5, 1e-3, 2e-4], rel=1e-9)


def test_phasors_keep_phase():
    record = tone(1024, 31, [(1, 0.5, 0.3), (3, 2e-4, 2.0)])
    first, third = phasors(record, 31, orders=(1, 3))
    assert first == pytest.approx(0.5 * np.exp(0.3j), rel=1e-9)
    assert third == pytest.approx(2e-4 * np.exp(2.0j), rel=1e-9)


def test_aliased_harmonics_fold_back():
    # in 64 points, 25 cycles put the 2nd at bin 50 and the 3rd at bin 75, which read at 14 and 11
    record = tone(64, 25, [(1, 1.0, 0.7), (2, 0.01, 0.4), (3, 0.003, -2.5)])
    assert harmonics(record, 25) == pytest.approx([1.0, 0.01, 0.003], rel=1e-9)
    second, third = phasors(record, 25, orders=(2, 3))
    assert second == pytest.approx(0.01 * np.exp(0.4j), rel=1e-9)
    assert third == pytest.approx(0.003 * np.exp(-2.5j), rel=1e-9)


def test_orders_in_any_order():
    record = tone(256, 7, [(1, 1.0, 0.0), (5, 0.02, 1.0)])
    assert harmonics(record, 7, orders=(5, 1)) == pytest.approx([0.02, 1.0], rel=1e-9)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_quantised_sine_near_ideal_sndr(bits):
    size, cycles = 4096, 1021
    levels = 2**bits
    theta = 2 * np.pi * cycles * np.arange(size) / size + 0.1
    codes = np.clip(np.floor(levels / 2 * (1 + 0.999 * np.sin(theta))), 0, levels - 1)
    assert sndr_db(codes, cycles) == pytest.approx(6.02 * bits + 1.76, abs=0.4)


def test_sndr_of_one_harmonic_is_its_ratio():
    record = tone(1024, 101, [(1, 0.5, 0.2), (3, 5e-4, 1.0)])
    assert sndr_db(record, 101) == pytest.approx(60.0, abs=1e-6)


def test_nyquist_bin_counts_once():
    # a 1e-3 component at Nyquist has power 1e-6 against the tone's 0.125
    record = tone(1024, 101, [(1, 0.5, 0.2)]) + 1e-3 * (-1.0) ** np.arange(1024)
    assert sndr_db(record, 101) == pytest.approx(10 * math.log10(0.125 / 1e-6), abs=1e-6)


GOOD = tone(64, 5, [(1, 1.0, 0.0), (2, 0.01, 0.0)])


@pytest.mark.parametrize("record", [
    [],
    np.array([1.0, 2.0, 3.0]),
    np.where(np.arange(64) == 9, np.nan, GOOD),
    np.where(np.arange(64) == 9, np.inf, GOOD),
    GOOD.reshape(8, 8),
    GOOD.astype(complex),
    ["a"] * 64,
    np.full(64, 0.6),
    np.zeros(64),
])
def test_garbled_record_raises(record):
    with pytest.raises(MeasureError):
        harmonics(record, 5)
    with pytest.raises(MeasureError):
        sndr_db(record, 5)


@pytest.mark.parametrize("cycles", [0, -5, 31, 32, 40, 2.5, 5.0, True, "5", None])
def test_bad_cycles_raise(cycles):
    with pytest.raises(MeasureError):
        harmonics(GOOD, cycles)
    with pytest.raises(MeasureError):
        sndr_db(GOOD, cycles)


def test_tone_missing_from_its_bin_raises():
    with pytest.raises(MeasureError):
        harmonics(GOOD, 6)


def test_sndr_needs_cycles_prime_to_length():
    record = tone(64, 6, [(1, 1.0, 0.0)]) + 1e-3 * np.cos(np.arange(64))
    with pytest.raises(MeasureError):
        sndr_db(record, 6)


def test_sndr_of_pure_tone_in_exact_arithmetic_raises():
    with pytest.raises(MeasureError):
        sndr_db(np.array([0.0, 1.0, 0.0, -1.0]), 1)


@pytest.mark.parametrize("size, cycles, orders", [
    (16, 4, (1, 2)),     # 2nd on Nyquist
    (16, 4, (1, 4)),     # 4th on DC
    (8, 3, (1, 3, 5)),   # 3rd and 5th share bin 1
    (64, 5, ()),
    (64, 5, (0, 1)),
    (64, 5, (1, 2.0)),
])
def test_unreadable_orders_raise(size, cycles, orders):
    record = tone(size, cycles, [(1, 1.0, 0.3)])
    with pytest.raises(MeasureError):
        harmonics(record, cycles, orders)
