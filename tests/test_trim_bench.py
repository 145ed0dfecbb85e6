"""The trim bench's hand-over to its supply-point runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim  # noqa: E402


@pytest.mark.parametrize("code, centre", [(-4, -3.5e-05), (6, -0.00019140625), (-32, 1.2e-3), (0, 0.0), (31, -1e-7)])
def test_supply_point_argument_round_trip(code, centre):
    # a negative centre in exponent form once reached argparse as an option of its own
    assert trim.arguments([trim.point_argument(code, centre)]) == (code, centre)


def test_no_supply_point_runs_the_bench():
    assert trim.arguments([]) is None
