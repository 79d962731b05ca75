# ---------------------------------------------------------------------------
# test_flow_reports.py  Sequencer flow report readers
# ---------------------------------------------------------------------------

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import reports  # noqa: E402

SLOW_REPORT = """\
Startpoint: exc (input port clocked by clk)
Endpoint: exc_meta$_DFF_P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
   0.0000    0.0000   clock clk (rise edge)
slack (MET)                                                      18.7214

worst slack max 18.7214
worst slack min 0.3120
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def write_metrics(tmp_path, metrics):
    return write(tmp_path, "5_2_route.json", json.dumps(metrics))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_known_slacks(tmp_path):
    setup, hold = reports.worst_slacks(write(tmp_path, "slow.rpt", SLOW_REPORT))
    assert setup == pytest.approx(18.7214, abs=1e-4)
    assert hold == pytest.approx(0.3120, abs=1e-4)


def test_order_of_lines_does_not_swap_setup_and_hold(tmp_path):
    text = "worst slack min 0.0415\nworst slack max 371.2500\n"
    setup, hold = reports.worst_slacks(write(tmp_path, "fast.rpt", text))
    assert (setup, hold) == (371.25, 0.0415)


def test_negative_slack_stays_negative(tmp_path):
    text = "worst slack max -0.2500\nworst slack min -0.0125\n"
    setup, hold = reports.worst_slacks(write(tmp_path, "slow.rpt", text))
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(-0.0125)


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.worst_slacks(tmp_path / "absent.rpt")


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n",
    "",
])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(write(tmp_path, "garbled.rpt", text))


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

def test_known_violation_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 28,
               "detailedroute__route__drc_errors": 7}
    assert reports.route_violations(write_metrics(tmp_path, metrics)) == 7


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    [0],
])
def test_garbled_metrics_fail(tmp_path, metrics):
    with pytest.raises(reports.ReportError):
        reports.route_violations(write_metrics(tmp_path, metrics))


def test_truncated_metrics_fail(tmp_path):
    path = write(tmp_path, "5_2_route.json", '{"detailedroute__route__drc_errors": ')
    with pytest.raises(reports.ReportError, match="not JSON"):
        reports.route_violations(path)


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

def test_figure_lines(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    slow = write(tmp_path, "slow.rpt", SLOW_REPORT)
    fast = write(tmp_path, "fast.rpt", "worst slack max 372.0000\nworst slack min -0.0300\n")
    assert reports.main(["--route", str(route), "--slow", str(slow), "--fast", str(fast)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow = 18.7214",
        "hold_slack_slow = 0.3120",
        "setup_slack_fast = 372.0000",
        "hold_slack_fast = -0.0300",
    ]


def test_figure_lines_fail_on_a_missing_corner(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    slow = write(tmp_path, "slow.rpt", SLOW_REPORT)
    assert reports.main(["--route", str(route), "--slow", str(slow),
                         "--fast", str(tmp_path / "fast.rpt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
