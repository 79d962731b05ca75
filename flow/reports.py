# ---------------------------------------------------------------------------
# reports.py  Route and slack figures from the flow's reports
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (min|max) (\S+)\s*$")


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
# Figures
# ---------------------------------------------------------------------------

def figures(route_metrics, slow_report, fast_report):
    setup_slow, hold_slow = worst_slacks(slow_report)
    setup_fast, hold_fast = worst_slacks(fast_report)
    return [
        ("route_violations", str(route_violations(route_metrics))),
        ("setup_slack_slow", f"{setup_slow:.4f}"),
        ("hold_slack_slow",  f"{hold_slow:.4f}"),
        ("setup_slack_fast", f"{setup_fast:.4f}"),
        ("hold_slack_fast",  f"{hold_fast:.4f}"),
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
