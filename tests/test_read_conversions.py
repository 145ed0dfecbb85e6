import sys
from pathlib import Path

import numpy as np
import pytest

from cinsar.measure import MeasureError, read_conversions

VDD = 1.8


def waveforms(codes, inputs, step=1e-9, period=200e-9):
    """DOUT, DVALID and sample waveforms of a converter presenting codes one per period."""
    time = np.arange(0, period * (len(codes) + 1), step)
    dvalid = np.zeros_like(time)
    sample = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for n, (code, vin) in enumerate(zip(codes, inputs)):
        start = n * period
        sample[(time >= start) & (time < start + 50e-9)] = VDD
        vdiff[(time >= start - 100e-9) & (time < start + 100e-9)] = vin
        window = (time >= start + 187.5e-9) & (time < start + 200e-9)
        dvalid[window] = VDD
        for k in range(10):
            bits[k][(time >= start + 187.5e-9) & (time < start + period + 187.5e-9)] = VDD * ((code >> k) & 1)
    return time, dvalid, bits, sample, vdiff


def test_codes_and_inputs_in_order():
    codes = [3, 1020, 512, 0b1010010110]
    inputs = [-1.0, 1.0, 0.0, 0.25]
    result = read_conversions(*waveforms(codes, inputs), VDD)
    assert [code for _, code in result] == codes
    assert [vin for vin, _ in result] == pytest.approx(inputs)


def test_bit_order_is_lsb_first():
    result = read_conversions(*waveforms([1, 512], [0.0, 0.0]), VDD)
    assert [code for _, code in result] == [1, 512]


def test_wrong_bit_count_fails():
    time, dvalid, bits, sample, vdiff = waveforms([5], [0.0])
    with pytest.raises(MeasureError):
        read_conversions(time, dvalid, bits[:9], sample, vdiff, VDD)


def test_dvalid_without_tracking_edge_fails():
    time, dvalid, bits, sample, vdiff = waveforms([5], [0.0])
    with pytest.raises(MeasureError):
        read_conversions(time, dvalid, bits, np.zeros_like(time), vdiff, VDD)


def test_garbled_waveform_fails():
    time, dvalid, bits, sample, vdiff = waveforms([5], [0.0])
    dvalid[3] = np.nan
    with pytest.raises(MeasureError):
        read_conversions(time, dvalid, bits, sample, vdiff, VDD)


def test_kick_at_the_tracking_edge_is_not_read():
    time, dvalid, bits, sample, vdiff = waveforms([700], [0.5])
    fall = np.flatnonzero((sample[:-1] > VDD / 2) & (sample[1:] <= VDD / 2))[0] + 1
    vdiff[fall] = 0.45
    assert read_conversions(time, dvalid, bits, sample, vdiff, VDD)[0][0] == pytest.approx(0.5)


def test_ripple_deck_matches_the_model_ripple():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import convert_post

    deck = (Path(__file__).resolve().parent.parent / "benches/ripple.sp").read_text()
    convert_post.check_ripple_deck(deck)
    with pytest.raises(SystemExit):
        convert_post.check_ripple_deck(deck.replace(".param ripple=50m", ".param ripple=100m"))
