"""Comparator offset trim as the tester runs it."""

from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

TRIM_MIN = -32
TRIM_MAX = 31
TRIM_BITS = 6

# Convention: with the inputs shorted, DOUT[9] = 1 means the trip point is still below zero, so the code is too low.


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    counts: dict[int, int]
    n: int


def check_decision(msb, code: int, read: str) -> int:
    """Return a DOUT[9] read as 0 or 1, or raise TrimError."""
    integral = isinstance(msb, (int, np.integer, np.bool_))
    if not integral or msb not in (0, 1):
        raise TrimError(f"TRIM {code}, {read}: got {msb!r}, expected a DOUT[9] of 0 or 1")
    return int(msb)


class TrimSearch:
    """Binary search of u = TRIM + 32 from its MSB, fed one decision at a time.

    The caller writes next_code(), throws away the first DVALID after the write and passes the
    next n DOUT[9] values to record(), until done. result then holds the code to keep.
    """

    def __init__(self, n: int = 1):
        if isinstance(n, bool) or not isinstance(n, int) or n < 1 or n % 2 == 0:
            raise ValueError(f"conversions per code must be a positive odd integer, got {n!r}")
        self.n = n
        self._u = 0
        self._bit = TRIM_BITS - 1
        self._ones = 0
        self._reads = 0
        self._counts: dict[int, int] = {}

    @property
    def done(self) -> bool:
        return self._bit < 0

    def _trial(self) -> int:
        return self._u | (1 << self._bit)

    def next_code(self) -> int:
        if self.done:
            raise RuntimeError("trim search is finished")
        return self._trial() + TRIM_MIN

    def record(self, msb) -> None:
        code = self.next_code()
        self._ones += check_decision(msb, code, f"read {self._reads + 1} of {self.n}")
        self._reads += 1
        if self._reads < self.n:
            return

        # majority decides the bit
        self._counts[code] = self._ones
        if 2 * self._ones > self.n:
            self._u = self._trial()
        self._bit -= 1
        self._ones = 0
        self._reads = 0

    @property
    def result(self) -> TrimResult:
        if not self.done:
            raise RuntimeError("trim search is not finished")

        # The search ends between the highest code read as 1 and the code above it. When both were
        # converted we keep the one whose count is nearer n/2, and a tie keeps the lower code. Code
        # -32 is never converted, so it is kept only when every decision came back 0.
        lower = self._u + TRIM_MIN
        upper = lower + 1
        code = lower
        if lower in self._counts and upper in self._counts:
            if abs(2 * self._counts[upper] - self.n) < abs(2 * self._counts[lower] - self.n):
                code = upper
        return TrimResult(code=code, counts=dict(self._counts), n=self.n)


def _read(read_msb: Callable[[], int], code: int, read: str) -> int:
    try:
        msb = read_msb()
    except Exception as error:
        raise TrimError(f"TRIM {code}, {read}: no decision ({error})") from error
    if msb is None:
        raise TrimError(f"TRIM {code}, {read}: no decision (read returned None)")
    return check_decision(msb, code, read)


def run_trim(write_trim: Callable[[int], None], read_msb: Callable[[], int], n: int = 1) -> TrimResult:
    """Run the whole search on a device that converts a shorted input continuously."""
    search = TrimSearch(n)
    while not search.done:
        code = search.next_code()
        write_trim(code)

        # TRIM loads once per conversion, at the edge into cycle 2, so the first DVALID after a write can
        # still carry the previous code.
        _read(read_msb, code, "discarded read")

        for index in range(n):
            search.record(_read(read_msb, code, f"read {index + 1} of {n}"))
    return search.result
