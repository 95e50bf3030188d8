import argparse
import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")

NUMBER = r"\s*-?\d+(?:\.\d+)?\s*"
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:(\s.*)?"),
    re.compile(rf"bbox = \({NUMBER},{NUMBER}\) - \({NUMBER},{NUMBER}\) on Layer \S+"),
)

ROUTE_ERRORS = "detailedroute__route__drc_errors"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def worst_slacks(text):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = WORST_SLACK.fullmatch(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FigureError(f"worst slack {kind} is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"worst slack {kind} is not a number: {value}") from None

        # OpenSTA reports INF when no path of that kind was timed
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise FigureError(f"worst slack {kind} is {value}, so no path was timed")
        found[kind] = slack

    for kind in ("max", "min"):
        if kind not in found:
            raise FigureError(f"no worst slack {kind} in the report")
    return found["max"], found["min"]


def worst_of_corners(slacks):
    if not slacks:
        raise FigureError("no corner was timed")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold


def drc_count(text):
    """Violations in the detailed router's DRC report, three lines each."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % len(DRC_LINES):
        raise FigureError(f"the DRC report has {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % len(DRC_LINES)].fullmatch(line):
            raise FigureError(f"unexpected line in the DRC report: {line}")
    return len(lines) // len(DRC_LINES)


def route_errors(text):
    """The router's own final violation count from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"the route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"no count {ROUTE_ERRORS} in the route metrics")
    return count


def figures(timing, drc, metrics):
    slacks = {}
    for corner, path in timing.items():
        slacks[corner] = worst_slacks(read_text(path))
    setup, hold = worst_of_corners(slacks)

    # the report and the metrics come from the same router run, so they must agree
    violations = drc_count(read_text(drc))
    counted = route_errors(read_text(metrics))
    if violations != counted:
        raise FigureError(f"the DRC report lists {violations} violations but the router counted {counted}")
    return setup, hold, violations


def corner_report(value):
    corner, separator, path = value.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got {value}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and router violations of the routed test-mode block")
    parser.add_argument("--timing", type=corner_report, action="append", required=True,
                        help="CORNER=REPORT of timing.tcl, once for each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="the metrics JSON of the detailed route step")
    arguments = parser.parse_args(argv)

    timing = dict(arguments.timing)
    if len(timing) != len(arguments.timing):
        parser.error("a corner is given twice")

    try:
        setup, hold, violations = figures(timing, arguments.drc, arguments.route_metrics)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
