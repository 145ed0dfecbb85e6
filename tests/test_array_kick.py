"""The array-kick bench's trip points against a comparator with a known trip per array state."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import array_kick  # noqa: E402


class FakeTrials:
    """Decides 1 above a trip point that depends on the arrays' state."""

    def __init__(self, trips):
        self.trips = trips
        self.arrays = None
        self.trials = 0

    def set_arrays(self, dac_p, dac_n):
        self.arrays = (dac_p, dac_n)

    def decide(self, differential):
        self.trials += 1
        return int(differential > self.trips[self.arrays])


@pytest.mark.parametrize("p_vref, n_vref", [(-2.0e-3, 1.5e-3), (0.4e-3, -0.1e-3), (30e-3, -45e-3)])
def test_trip_points_per_state(p_vref, n_vref):
    trials = FakeTrials({(0, 0): 0.6e-3, (0, 1): p_vref, (1, 0): n_vref})
    trips = {name: array_kick.trip_point(trials, state) for name, state in array_kick.STATES.items()}
    assert trips["trial"] == pytest.approx(0.6e-3, abs=array_kick.TOLERANCE_V)
    assert trips["p_vref"] == pytest.approx(p_vref, abs=array_kick.TOLERANCE_V)
    assert trips["n_vref"] == pytest.approx(n_vref, abs=array_kick.TOLERANCE_V)


def test_state_names_follow_the_drivers():
    # dac_p low holds every p bottom plate at VREF, dac_n high grounds every n one
    assert array_kick.STATES["p_vref"] == (0, 1)
    assert array_kick.STATES["n_vref"] == (1, 0)
    assert array_kick.STATES["trial"] == (0, 0)


def test_no_trip_anywhere_fails():
    trials = FakeTrials({(0, 0): 1.0, (0, 1): 1.0, (1, 0): 1.0})
    with pytest.raises(Exception):
        array_kick.trip_point(trials, (0, 0))
