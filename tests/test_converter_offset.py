"""The converter-offset record: worst difference per corner, run logs and the draw check."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))

import whole_converter as bench  # noqa: E402
from converter_offset_table import RecordError, read_run, worst_differences  # noqa: E402

ROWS = [
    ("tt", 1, 0.12),
    ("tt", 2, -0.41),
    ("tt", 3, 0.40),
    ("ff_hot", 1, 0.05),
    ("ff_hot", 2, -0.05),
    ("ff_hot", 3, 0.02),
]


# worst difference of each corner
def test_worst_known_answer():
    assert worst_differences(ROWS) == {"tt": (2, -0.41), "ff_hot": (1, 0.05)}


def test_worst_either_order():
    assert worst_differences(reversed(ROWS)) == worst_differences(ROWS)


def test_worst_tie_goes_to_lower_sample():
    assert worst_differences([("tt", 4, 0.3), ("tt", 2, -0.3)]) == {"tt": (2, -0.3)}
    assert worst_differences([("tt", 2, -0.3), ("tt", 4, 0.3)]) == {"tt": (2, -0.3)}


@pytest.mark.parametrize("rows", [
    [],
    [("tt", 1, math.nan)],
    [("tt", 1, math.inf)],
    [("tt", 1, "0.1")],
    [("tt", 1, None)],
    [("tt", "1", 0.1)],
    [("tt", 1.0, 0.1)],
    [("tt", True, 0.1)],
    [("", 1, 0.1)],
    [("tt", 1, 0.1), ("tt", 1, 0.2)],
])
def test_worst_garbled_input_fails(rows):
    with pytest.raises(RecordError):
        worst_differences(rows)


# run logs
LOG = """shared_devices = 1879
code = -3
residual_mv = -0.230
transition_mv = -0.250
difference_mv = -0.020
wide_bracket = 0
conversions = 12
cpu_s = 799.2
"""


def test_run_log_known_answer():
    run = read_run(LOG)
    assert run["code"] == -3
    assert run["difference_mv"] == pytest.approx(-0.020)
    assert run["cpu_s"] == pytest.approx(799.2)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("difference_mv = -0.020\n", ""),
    LOG.replace("-0.020", "nan"),
    LOG.replace("-0.020", "-0.0x0"),
    LOG + "difference_mv = 0.5\n",
])
def test_run_log_garbled_fails(log):
    with pytest.raises(RecordError):
        read_run(log)


# draw check between the trials' deck and the converter's, both with their DUT as xdut
TRIALS = [
    "* cinsar comparator trial",
    "3071 : m.xdut.xcmp.x7.msky130_fd_pr__pfet_01v8_lvt q top_n xdut.xcmp.tail xdut.xcmp.tail "
    "xdut.xcmp.x7:plowvt_model l=  3.5e-01  delvto=  9.983405734382027e-02",
    "3074 : .model xdut.xcmp.x7:plowvt_model.1 pmos level=54 vth0=-0.45",
    "4180 : c.xdut.xdacp.xc8_0.c1 top_p xdut.xdacp.b8 c=    7.528723216155785e-15",
    "4047 : .model xdut.xbias.xr1.x0:rbody_model r rsh=    2.785155997359561e+02     tnom=30",
    "9310 : rinp inp_src vinp 100",
    "9400 : m.xbsample.x1.msky130_fd_pr__nfet_01v8 a b c d xbsample.x1:nshort_model delvto= 0.01",
    "9500 : m.xcmp.x7.msky130_fd_pr__pfet_01v8_lvt a b c d xcmp.x7:plowvt_model delvto= 0.02",
]


def test_draw_check_known_answer():
    trials = bench.drawn_values(TRIALS, "xdut.")
    assert set(trials) == {("m", "xcmp.x7.msky130_fd_pr__pfet_01v8_lvt"), ("c", "xdacp.xc8_0.c1"),
                           ("model", "xbias.xr1.x0:rbody_model")}
    assert bench.same_draw(trials, bench.drawn_values(list(TRIALS), "xdut.")) == 3


def test_draw_check_fails_on_another_draw():
    converter = list(TRIALS)
    converter[1] = converter[1].replace("9.983405734382027e-02", "9.909978000000000e-02")
    with pytest.raises(bench.DrawError):
        bench.same_draw(bench.drawn_values(TRIALS, "xdut."), bench.drawn_values(converter, "xdut."))


def test_draw_check_fails_on_a_missing_device():
    converter = [line for line in TRIALS if "rbody" not in line]
    with pytest.raises(bench.DrawError):
        bench.same_draw(bench.drawn_values(TRIALS, "xdut."), bench.drawn_values(converter, "xdut."))


def test_draw_check_fails_without_shared_devices():
    with pytest.raises(bench.DrawError):
        bench.same_draw(bench.drawn_values(["* empty", "1 : rinp a b 100"], "xdut."), {})


def test_draw_check_fails_on_a_device_listed_twice():
    with pytest.raises(bench.DrawError):
        bench.drawn_values(TRIALS + [TRIALS[3]], "xdut.")


def test_idle_cells_follow_the_trials_deck_in_order():
    deck = """* trials
Xa in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2
Xb a b 0 0 vdda vdda out sky130_fd_sc_hd__and2_2
* DUT, with a comment line that names it
Xc in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2
Xdut vinp vinn sample cmp_clk dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p
+ top_p top_n vbias vload q qb vref vdda 0 trial_dut
Xd in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2
"""
    text = bench.ahead_cells(deck, "cells.spice")
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("Xahead")]
    assert cells == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__buf_2"]
    assert "Xahead1 0 0 0 0 ahead_vdd ahead_vdd ahead1 sky130_fd_sc_hd__and2_2" in text


def test_idle_cells_need_cells_ahead_of_the_dut():
    with pytest.raises(bench.DrawError):
        bench.ahead_cells("Xdut vinp vinn sample cmp_clk top_p top_n q qb vref vdda 0 trial_dut\n"
                          "Xd in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2\n", "cells.spice")


def test_idle_cells_need_the_dut():
    with pytest.raises(bench.DrawError):
        bench.ahead_cells("Xa in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2\n", "cells.spice")


def test_idle_cells_of_the_committed_trials_deck():
    text = bench.ahead_cells(bench.TRIAL_DECK.read_text(), "cells.spice")
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("Xahead")]
    assert cells == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__buf_2"]
