"""Reading the flow bench's figures from ORFS reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

SLACK = """\
Group                                   Slack
---------------------------------------------
{lines}
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.643938e-04 1.903787e-06 1.204234e-06 1.675018e-04  38.7%
------------------------------------------------------------------------
Total                {total} 8.327085e-05 2.510336e-06 {total} 100.0%
                            80.2%        19.3%         0.6%
"""


def figures_report(slow_setup="CLK                                     0.110",
                   fast_hold="CLK                                     0.144", fast_total="6.081376e-04"):
    sections = [
        ("setup slow", SLACK.format(lines="asynchronous                            6.224\n" + slow_setup)),
        ("hold slow", SLACK.format(lines="asynchronous                            0.871\n"
                                          "CLK                                     0.612")),
        ("power slow", POWER.format(total="4.324780e-04")),
        ("setup fast", SLACK.format(lines="path delay                              1.792\n"
                                           "CLK                                     1.288")),
        ("hold fast", SLACK.format(lines=fast_hold)),
        ("power fast", POWER.format(total=fast_total)),
    ]
    return "".join(f"== {title}\n{body}\n" for title, body in sections)


METRICS = '{"detailedroute__route__drc_errors__iter:0": 88, "detailedroute__route__drc_errors": %s}'

DRC = """\
violation type: Short
\tsrcs: net:_103_ net:net21
\tbbox = (17.1800, 22.8850) - (17.3200, 23.3600) on Layer met1
"""


def test_known_answer():
    result = flow.figures(figures_report(), METRICS % 0, "")
    assert result["setup_slack_ns"] == pytest.approx(0.110)
    assert result["hold_slack_ns"] == pytest.approx(0.144)
    assert result["route_violations"] == 0
    assert result["logic_power_uw"] == pytest.approx(608.1376)


def test_negative_slack_and_violations_are_read():
    report = figures_report(slow_setup="CLK                                    -0.085")
    result = flow.figures(report, METRICS % 1, DRC)
    assert result["setup_slack_ns"] == pytest.approx(-0.085)
    assert result["route_violations"] == 1


@pytest.mark.parametrize("report", [
    figures_report(slow_setup="CLK                                     n/a"),
    figures_report(fast_hold="No paths found."),
    figures_report(fast_total="NaN"),
    figures_report().replace("== hold fast", "== hold typical"),
    "Error: final_report.tcl, 67 STA-0562\n",
])
def test_garbled_figures_fail(report):
    with pytest.raises(flow.ReportError):
        flow.figures(report, METRICS % 0, "")


@pytest.mark.parametrize("metrics, drc", [
    (METRICS % 0, DRC),
    (METRICS % '"0"', ""),
    ('{"detailedroute__route__drc_errors__iter:0": 88}', ""),
    ("", ""),
])
def test_garbled_route_counts_fail(metrics, drc):
    with pytest.raises(flow.ReportError):
        flow.route_violations(metrics, drc)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "6_cinsar_figures.rpt")
