"""Start code of the track_step bench: two codes off the search's, never past the six pins' range."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from track_step import start_code  # noqa: E402


@pytest.mark.parametrize("code, below, start", [
    (0, False, 2),
    (0, True, -2),
    (29, False, 31),
    (30, False, 28),
    (31, False, 29),
    (-30, True, -32),
    (-31, True, -29),
    (-32, True, -30),
    (-32, False, -30),
    (31, True, 29),
])
def test_start_code(code, below, start):
    assert start_code(code, below) == start
