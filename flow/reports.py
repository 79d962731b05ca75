# ---------------------------------------------------------------------------
# reports.py  Route, slack and design rule figures from the flow
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (min|max) (\S+)\s*$")

RULES_BEGIN = "design rule violators begin"
RULES_END = "design rule violators end"
NUMBER = r"-?\d+(?:\.\d+)?"

# Title and column heading of each table, as report_check_types prints them.
# The pulse width table has no title, so the first line of its heading
# stands in for one.
RULE_TABLES = {
    "max slew":        ("max slew", "Pin Limit Slew Slack"),
    "max capacitance": ("max capacitance", "Pin Limit Cap Slack"),
    "max fanout":      ("max fanout", "Pin Limit Fanout Slack"),
    "min pulse width": ("Required Actual", "Pin Width Width Slack"),
}
TITLES = {title: rule for rule, (title, _) in RULE_TABLES.items()}
HEADINGS = {heading: rule for rule, (_, heading) in RULE_TABLES.items()}

# OpenSTA leaves the slack column blank for a fanout just one over its limit.
LIMIT_ROW = re.compile(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\(VIOLATED\)")
FANOUT_ROW = re.compile(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+(?:{NUMBER}\s+)?\(VIOLATED\)")
PULSE_ROW = re.compile(rf"\S+ \((?:high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\(VIOLATED\)")
ROWS = {
    "max slew":        LIMIT_ROW,
    "max capacitance": LIMIT_ROW,
    "max fanout":      FANOUT_ROW,
    "min pulse width": PULSE_ROW,
}


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text()


# ---------------------------------------------------------------------------
# Detailed routing
# ---------------------------------------------------------------------------

def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


# ---------------------------------------------------------------------------
# Static timing
# ---------------------------------------------------------------------------

def worst_slacks(path):
    """Setup and hold worst slack in ns from an OpenSTA report."""
    found = {}
    for line in read_text(path).splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        side, text = match.groups()
        if side in found:
            raise ReportError(f"{path}: worst {side} slack given twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: worst {side} slack '{text}' is no number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst {side} slack is {text}, so no path is constrained")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no worst {side} slack")
    return found["max"], found["min"]


# ---------------------------------------------------------------------------
# Design rules
# ---------------------------------------------------------------------------

def rule_section(path):
    lines = read_text(path).splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == RULES_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == RULES_END]
    if not begins or not ends:
        raise ReportError(f"{path}: no design rule section")
    if len(begins) > 1 or len(ends) > 1 or ends[0] < begins[0]:
        raise ReportError(f"{path}: design rule section is not bracketed once")
    return [(index + 1, lines[index]) for index in range(begins[0] + 1, ends[0])]


def rule_violations(path):
    """Violators of each design rule listed in an OpenSTA report."""
    counts = {}
    title = None
    rule = None
    ruled = False
    for number, line in rule_section(path):
        words = " ".join(line.split())
        if not words:
            continue

        if words in TITLES:
            if title is not None:
                raise ReportError(f"{path}: line {number}: table '{title}' has no heading")
            title, rule, ruled = words, None, False
        elif words in HEADINGS:
            rule = HEADINGS[words]
            if title != RULE_TABLES[rule][0]:
                raise ReportError(f"{path}: line {number}: heading of {rule} without its title")
            if rule in counts:
                raise ReportError(f"{path}: line {number}: {rule} listed twice")
            counts[rule] = 0
            title, ruled = None, False
        elif rule is not None and not ruled and re.fullmatch(r"-+", words):
            ruled = True
        elif rule is not None and ruled and ROWS[rule].fullmatch(words):
            counts[rule] += 1
        else:
            raise ReportError(f"{path}: line {number}, in the design rule section, is not "
                              f"understood: '{line.strip()}'")

    if title is not None:
        raise ReportError(f"{path}: table '{title}' has no heading")
    for rule, count in counts.items():
        if count == 0:
            raise ReportError(f"{path}: {rule} has a heading but no violator")
    return {rule: counts.get(rule, 0) for rule in RULE_TABLES}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(route_metrics, slow_report, fast_report):
    setup_slow, hold_slow = worst_slacks(slow_report)
    setup_fast, hold_fast = worst_slacks(fast_report)
    rules_slow = sum(rule_violations(slow_report).values())
    rules_fast = sum(rule_violations(fast_report).values())
    return [
        ("route_violations",            str(route_violations(route_metrics))),
        ("setup_slack_slow",            f"{setup_slow:.4f}"),
        ("hold_slack_slow",             f"{hold_slow:.4f}"),
        ("setup_slack_fast",            f"{setup_fast:.4f}"),
        ("hold_slack_fast",             f"{hold_fast:.4f}"),
        ("design_rule_violations_slow", str(rules_slow)),
        ("design_rule_violations_fast", str(rules_fast)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures.")
    parser.add_argument("--route", required=True, help="detailed routing metrics (JSON)")
    parser.add_argument("--slow", required=True, help="OpenSTA report, slow Liberty")
    parser.add_argument("--fast", required=True, help="OpenSTA report, fast Liberty")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.route, args.slow, args.fast)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
