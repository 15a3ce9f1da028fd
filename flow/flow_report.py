"""Prints the routed violations and worst slacks of an ORFS run from its metric files, as name = number.

The slacks are the worst over every corner that the run loaded, since OpenSTA reports across all of them.
"""

import argparse
import json
import math
import sys
from pathlib import Path

FIGURES = (
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("antenna_nets", "5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
)


class ReportError(Exception):
    pass


def read_metric(folder, name, key):
    path = folder / name
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{key} in {path} is {value!r}, not a number")
    return value


def figures(folder):
    return {label: read_metric(folder, name, key) for label, name, key in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("logs", type=Path, help="the run's log folder, which holds its metric JSON files")
    args = parser.parse_args(argv)
    try:
        found = figures(args.logs)
    except ReportError as error:
        print(f"error: {error}")
        return 1
    for label, value in found.items():
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
