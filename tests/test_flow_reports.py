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

CASES = os.path.join(HERE, "cases")
VIOLATED = os.path.join(CASES, "flow_rules_violated.rpt")
CLEAN = os.path.join(CASES, "flow_rules_clean.rpt")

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


def read_case(path):
    with open(path) as stream:
        return stream.read()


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
# Design rule violators
# ---------------------------------------------------------------------------

def test_known_rule_violations():
    assert reports.rule_violations(VIOLATED) == {
        "max slew": 2,
        "max capacitance": 3,
        "max fanout": 6,
        "min pulse width": 4,
    }


def test_clean_report_has_no_violators():
    counts = reports.rule_violations(CLEAN)
    assert counts == dict.fromkeys(reports.RULE_TABLES, 0)


@pytest.mark.parametrize("text", [
    SLOW_REPORT,
    "design rule violators begin\nworst slack max 1.0\nworst slack min 0.1\n",
    "design rule violators end\nworst slack max 1.0\nworst slack min 0.1\n",
    "design rule violators end\ndesign rule violators begin\n",
    "design rule violators begin\ndesign rule violators end\n" * 2,
])
def test_missing_rule_section_fails(tmp_path, text):
    with pytest.raises(reports.ReportError, match="design rule section"):
        reports.rule_violations(write(tmp_path, "slow.rpt", text))


def test_missing_rule_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.rule_violations(tmp_path / "absent.rpt")


@pytest.mark.parametrize("old, new", [
    ("_308_/B                                 0.08    0.46   -0.38 (VIOLATED)",
     "_308_/B                                 0.08    0.46"),
    ("_308_/B                                 0.08    0.46   -0.38 (VIOLATED)",
     "_308_/B                                 0.08    0.46   -0.38 (MET)"),
    ("_308_/B                                 0.08    0.46   -0.38 (VIOLATED)",
     "_308_/B                                 0.08    0.46         (VIOLATED)"),
    ("place94/X                               0.01    0.05   -0.05 (VIOLATED)",
     "place94/X                               0.01    0.05   -O.05 (VIOLATED)"),
    ("flushed$_DFF_PP0_/CLK (high)          395.00  390.56   -4.44 (VIOLATED)",
     "flushed$_DFF_PP0_/CLK                 395.00  390.56   -4.44 (VIOLATED)"),
    ("max fanout\n", "max transition\n"),
    ("max fanout\n", ""),
    ("max capacitance\n", "max slew\n"),
    ("Pin                                   Limit Fanout  Slack\n", ""),
    ("---------------------------------------------------------\nplace101", "place101"),
    ("design rule violators end",
     "Warning: report_check_types stopped\ndesign rule violators end"),
])
def test_garbled_rule_line_fails(tmp_path, old, new):
    text = read_case(VIOLATED)
    assert old in text
    path = write(tmp_path, "slow.rpt", text.replace(old, new, 1))
    with pytest.raises(reports.ReportError):
        reports.rule_violations(path)


def test_table_without_violators_fails(tmp_path):
    text = read_case(VIOLATED)
    start = text.index("place97/X")
    end = text.index("Required")
    path = write(tmp_path, "slow.rpt", text[:start] + text[end:])
    with pytest.raises(reports.ReportError, match="no violator"):
        reports.rule_violations(path)


def test_table_given_twice_fails(tmp_path):
    text = read_case(VIOLATED)
    start = text.index("max slew")
    end = text.index("max fanout")
    doubled = text[:end] + text[start:end] + text[end:]
    with pytest.raises(reports.ReportError, match="twice"):
        reports.rule_violations(write(tmp_path, "slow.rpt", doubled))


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

FAST_REPORT = """\
design rule violators begin
design rule violators end
worst slack max 372.0000
worst slack min -0.0300
"""


def test_figure_lines(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    fast = write(tmp_path, "fast.rpt", FAST_REPORT)
    assert reports.main(["--route", str(route), "--slow", VIOLATED, "--fast", str(fast)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow = 8.8525",
        "hold_slack_slow = 0.3169",
        "setup_slack_fast = 372.0000",
        "hold_slack_fast = -0.0300",
        "design_rule_violations_slow = 15",
        "design_rule_violations_fast = 0",
    ]


def test_figure_lines_keep_each_corner_apart(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    assert reports.main(["--route", str(route), "--slow", CLEAN, "--fast", VIOLATED]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == [
        "design_rule_violations_slow = 0",
        "design_rule_violations_fast = 15",
    ]


def test_figure_lines_fail_on_a_missing_rule_section(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    fast = write(tmp_path, "fast.rpt", "worst slack max 372.0000\nworst slack min 0.0300\n")
    assert reports.main(["--route", str(route), "--slow", CLEAN, "--fast", str(fast)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no design rule section" in captured.err


def test_figure_lines_fail_on_a_missing_corner(tmp_path, capsys):
    route = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0})
    slow = write(tmp_path, "slow.rpt", SLOW_REPORT)
    assert reports.main(["--route", str(route), "--slow", str(slow),
                         "--fast", str(tmp_path / "fast.rpt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
