"""The switch distortion bench's cubic from harmonics, and its refusal of failed or garbled runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import switch_hd  # noqa: E402

from cinsar.measure import MeasureError  # noqa: E402
from cinsar.spectrum import phasors  # noqa: E402


def through_cubic(a1, a2, a3, amplitude, phase, size=1024, cycles=3):
    theta = 2 * np.pi * cycles * np.arange(size) / size + phase
    x = amplitude * np.cos(theta)
    return 0.6 + a1 * x + a2 * x**2 + a3 * x**3


@pytest.mark.parametrize("a2, a3", [(2e-3, 5e-4), (-2e-3, 5e-4), (2e-3, -5e-4), (-2e-3, -5e-4)])
@pytest.mark.parametrize("phase", [0.0, -0.7, 2.9])
def test_cubic_comes_back(a2, a3, phase):
    amplitude = 0.5
    first, second, third = phasors(through_cubic(0.98, a2, a3, amplitude, phase), 3)
    figures = switch_hd.polynomial(amplitude, first, second, third)
    assert figures["a1"] == pytest.approx(0.98, rel=1e-9)
    assert figures["a2_per_v"] == pytest.approx(a2, rel=1e-9)
    assert figures["a3_per_v2"] == pytest.approx(a3, rel=1e-9)

    # H1 = a1 A + 3/4 a3 A^3, H2 = a2 A^2 / 2, H3 = a3 A^3 / 4
    fundamental = 0.98 * amplitude + 0.75 * a3 * amplitude**3
    assert figures["gain"] == pytest.approx(fundamental / amplitude, rel=1e-9)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(abs(a2) * amplitude**2 / 2 / fundamental), abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(abs(a3) * amplitude**3 / 4 / fundamental), abs=1e-6)


def test_cubic_needs_a_tone():
    with pytest.raises(MeasureError):
        switch_hd.polynomial(0.5, 0j, 1e-4, 1e-5)
    with pytest.raises(MeasureError):
        switch_hd.polynomial(0.0, 0.5, 1e-4, 1e-5)


HEADING = " time              v(top)            v(vin)           \n"


def write(folder, text):
    path = folder / "switch_hd.txt"
    path.write_text(text)
    return path


def test_waveform_reads_back(tmp_path):
    path = write(tmp_path, HEADING + " 0.0  0.1  0.2 \n 1e-9  0.3  0.4 \n")
    times, (top, vin) = switch_hd.read_waveform(path)
    assert list(times) == [0.0, 1e-9]
    assert list(top) == [0.1, 0.3]
    assert list(vin) == [0.2, 0.4]


@pytest.mark.parametrize("text", [
    "",
    HEADING,
    HEADING + " 0.0  0.1  0.2 \n",
    HEADING + " 0.0  0.1  0.2 \n 1e-9  0.3 \n",
    HEADING + " 0.0  0.1  0.2 \n 1e-9  nan  0.4 \n",
    HEADING + " 0.0  0.1  0.2 \n 1e-9  0.3  volts \n",
    HEADING + " 0.0  0.1  0.2 \n 0.0  0.3  0.4 \n",
    " time  v(out) \n 0.0  0.1 \n 1e-9  0.3 \n",
    "Error: no such vector top\n",
])
def test_garbled_output_raises(tmp_path, text):
    with pytest.raises(MeasureError):
        switch_hd.read_waveform(write(tmp_path, text))


def test_missing_output_raises(tmp_path):
    with pytest.raises(MeasureError):
        switch_hd.read_waveform(tmp_path / "switch_hd.txt")


def test_record_outside_the_run_raises():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        switch_hd.record(times, np.sin(times), 0.9e-6, 1, 1024, switch_hd.TONE_HZ)


def test_failed_simulation_raises(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nX1 a 0 no_such_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(MeasureError):
        switch_hd.simulate(tmp_path, deck)


def test_bench_exits_non_zero_without_its_models(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    settings = {"HEADER": tmp_path / "missing_header.spice", "NETLIST": tmp_path / "cells.spice", "DIR": tmp_path,
                "VDD": 1.8, "VCM": 0.6, "FCLK": 80e6, "CORNER": "tt"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as exit_status:
        switch_hd.main([])
    assert exit_status.value.code not in (0, None)
