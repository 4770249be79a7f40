"""Sequencer flow figures"""
import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def group_slacks(text):
    """Read OpenSTA's slack_only table into {group: slack}."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError("no group slack table")

    slacks = {}
    for line in lines[2:]:
        match = GROUP_ROW.match(line)
        if not match:
            raise ReportError(f"unreadable row: {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def worst_slack(text):
    return min(group_slacks(text).values())


def corner_slacks(folder):
    """Worst slack of each corner and check, from CORNER_CHECK.rpt files."""
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            path = Path(folder) / f"{corner}_{check}.rpt"
            if not path.is_file():
                raise ReportError(f"{path} is missing")
            try:
                slacks[corner, check] = worst_slack(path.read_text())
            except ReportError as error:
                raise ReportError(f"{path}: {error}") from None
    return slacks


def worst_over_corners(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(text):
    """Detailed-route violation count from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"no {ROUTE_METRIC} in the metrics")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="folder of CORNER_CHECK.rpt slack tables")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route step")
    arguments = parser.parse_args(argv)

    # Gather every figure before printing any
    try:
        slacks = corner_slacks(arguments.timing)
        route_path = Path(arguments.route)
        if not route_path.is_file():
            raise ReportError(f"{route_path} is missing")
        violations = route_violations(route_path.read_text())
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"report: {corner} setup {slacks[corner, 'setup']:.3f} ns, "
              f"hold {slacks[corner, 'hold']:.3f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {worst_over_corners(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_over_corners(slacks, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
