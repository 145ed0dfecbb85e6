"""Trim search against synthetic comparators."""

import numpy as np
import pytest

from cinsar.trim import TRIM_MAX, TRIM_MIN, TrimError, TrimSearch, run_trim

STEP_V = 1e-3


def trip_v(offset_v, code):
    # 2 x TRIM + 1 units of imbalance, half a step each
    return offset_v + STEP_V * (code + 0.5)


class Comparator:
    """Shorted-input DOUT[9] of a converter whose comparator has a known offset and trim step.

    With stale set, TRIM loads at the start of each conversion, so the first read after a
    write still returns the previous code's decision.
    """

    def __init__(self, offset_v, noise_v=0.0, seed=0, stale=False):
        self.offset_v = offset_v
        self.noise_v = noise_v
        self.rng = np.random.default_rng(seed)
        self.stale = stale
        self.loaded = 0
        self.pending = 0
        self.writes = []
        self.reads = 0

    def write_trim(self, code):
        assert TRIM_MIN <= code <= TRIM_MAX
        self.writes.append(code)
        self.pending = code
        if not self.stale:
            self.loaded = code

    def read_msb(self):
        self.reads += 1
        noise = self.rng.normal(0.0, self.noise_v) if self.noise_v else 0.0
        msb = int(noise > trip_v(self.offset_v, self.loaded))
        self.loaded = self.pending
        return msb


def run_without_discard(device, n=1):
    search = TrimSearch(n)
    while not search.done:
        code = search.next_code()
        device.write_trim(code)
        for _ in range(n):
            search.record(device.read_msb())
    return search.result


# noiseless, one conversion per code
@pytest.mark.parametrize(
    "offset_v, expected",
    [
        (10.3e-3, -11),
        (-7.6e-3, 7),
        (0.2e-3, -1),
        (31.2e-3, -32),
        (31.8e-3, -32),
        (-30.9e-3, 30),
        (-31.7e-3, 31),
    ],
)
def test_lands_within_one_step(offset_v, expected):
    device = Comparator(offset_v)
    result = run_trim(device.write_trim, device.read_msb)
    assert result.code == expected
    assert abs(trip_v(offset_v, result.code)) <= STEP_V
    assert len(device.writes) == 6
    assert device.reads == 12
    assert list(result.counts) == device.writes
    assert result.n == 1


def test_first_code_and_sign():
    # TRIM 0 goes first, and a 1 there must raise the code
    device = Comparator(-5.2e-3)
    result = run_trim(device.write_trim, device.read_msb)
    assert device.writes[:2] == [0, 16]
    assert result.counts[0] == 1
    assert result.code == 4


@pytest.mark.parametrize("offset_v, expected", [(40e-3, TRIM_MIN), (-40e-3, TRIM_MAX)])
def test_offset_beyond_range_saturates(offset_v, expected):
    device = Comparator(offset_v)
    assert run_trim(device.write_trim, device.read_msb).code == expected


# three conversions per code with input-referred noise
@pytest.mark.parametrize(
    "offset_v, nearer, farther",
    [
        (0.1e-3 - STEP_V * 5.5, 5, 4),
        (-0.1e-3 - STEP_V * 4.5, 4, 5),
    ],
)
def test_noisy_search_keeps_nearer_code(offset_v, nearer, farther):
    assert abs(trip_v(offset_v, nearer)) < abs(trip_v(offset_v, farther))
    device = Comparator(offset_v, noise_v=0.3e-3, seed=0)
    result = run_trim(device.write_trim, device.read_msb, n=3)
    assert result.code == nearer
    assert 0 < result.counts[nearer] < 3
    assert device.reads == 6 * 4


def test_counts_beat_single_reads_over_seeds():
    # A unanimous count at the nearer code is a tie, so N = 3 keeps it about 3 times in 4 here.
    offset_v = 0.1e-3 - STEP_V * 5.5
    kept = {1: 0, 3: 0}
    for seed in range(200):
        for n in kept:
            device = Comparator(offset_v, noise_v=0.3e-3, seed=seed)
            kept[n] += run_trim(device.write_trim, device.read_msb, n=n).code == 5
    assert kept[3] >= 140
    assert kept[3] - kept[1] >= 40


def test_noiseless_single_read_keeps_lower_code():
    # same device as the first noisy case, so the noisy result above is the counts at work
    device = Comparator(0.1e-3 - STEP_V * 5.5)
    assert run_trim(device.write_trim, device.read_msb).code == 4


@pytest.mark.parametrize(
    "ones, expected",
    [
        ({4: 3, 6: 0, 5: 1}, 5),
        ({4: 3, 6: 0, 5: 0}, 4),
        ({4: 2, 6: 0, 5: 1}, 4),
        ({4: 3, 6: 0, 5: 2}, 5),
        ({4: 3, 6: 1, 5: 2}, 5),
        ({4: 3, 6: 1, 5: 3}, 6),
    ],
)
def test_nearer_code_by_counts(ones, expected):
    # scripted ones out of 3 per code, on the path 0, 16, 8, 4, 6, 5
    ones = {0: 3, 16: 0, 8: 0} | ones
    search = TrimSearch(3)
    while not search.done:
        code = search.next_code()
        for msb in [1] * ones[code] + [0] * (3 - ones[code]):
            search.record(msb)
    assert search.result.counts == ones
    assert list(search.result.counts) == [0, 16, 8, 4, 6, 5]
    assert search.result.code == expected


# stale first read after a write
@pytest.mark.parametrize("offset_v", [10.3e-3, -7.6e-3, 31.2e-3, -31.7e-3])
@pytest.mark.parametrize("n", [1, 3])
def test_stale_device_with_discard(offset_v, n):
    device = Comparator(offset_v, stale=True)
    result = run_trim(device.write_trim, device.read_msb, n=n)
    assert abs(trip_v(offset_v, result.code)) <= STEP_V


def test_stale_device_fools_reading_without_discard():
    offset_v = 10.3e-3
    fresh = run_without_discard(Comparator(offset_v))
    assert abs(trip_v(offset_v, fresh.code)) <= STEP_V

    stale = run_without_discard(Comparator(offset_v, stale=True))
    assert abs(trip_v(offset_v, stale.code)) > 5 * STEP_V


# garbled and missing decisions
@pytest.mark.parametrize("garbage", [None, 2, -1, "x", "1", 0.5, 1.0, np.nan])
def test_garbled_read_fails(garbage):
    with pytest.raises(TrimError, match=r"TRIM 0, discarded read"):
        run_trim(lambda code: None, lambda: garbage)


def test_garbled_counted_read_names_code_and_read():
    reads = iter([0, 0, 1, 1, 0, 1, "z"])
    with pytest.raises(TrimError, match=r"TRIM 16, read 2 of 3: got 'z'"):
        run_trim(lambda code: None, lambda: next(reads), n=3)


def test_missing_decision_fails():
    reads = iter([1, 1, 1])

    def read_msb():
        value = next(reads, None)
        if value is None:
            raise TimeoutError("no DVALID")
        return value

    with pytest.raises(TrimError, match=r"TRIM 16, read 1 of 1: no decision \(no DVALID\)") as caught:
        run_trim(lambda code: None, read_msb)
    assert isinstance(caught.value.__cause__, TimeoutError)


def test_record_rejects_garbage():
    search = TrimSearch(1)
    with pytest.raises(TrimError, match=r"TRIM 0"):
        search.record("x")


def test_step_api_guards():
    search = TrimSearch(1)
    with pytest.raises(RuntimeError):
        search.result
    while not search.done:
        search.record(0)
    assert search.result.code == TRIM_MIN
    with pytest.raises(RuntimeError):
        search.next_code()


@pytest.mark.parametrize("n", [0, 2, -3, 1.0, True, None])
def test_bad_conversion_count(n):
    with pytest.raises(ValueError):
        TrimSearch(n)
