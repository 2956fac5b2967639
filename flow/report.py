"""Sequencer flow figures."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
ROUTE_KEY = "detailedroute__route__drc_errors"

BEGIN = re.compile(r"^begin slack (\w+)$")
END = re.compile(r"^end slack (\w+)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


class ReportError(Exception):
    pass


def parse_slack(text):
    """Setup and hold slack in ns for each corner, from the blocks that slack.tcl prints."""
    figures = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if "[ERROR" in line or line.startswith("Error"):
            raise ReportError(f"line {number}: {line}")

        # lines outside a block are the tool's banner and notes
        if corner is None:
            match = BEGIN.match(line)
            if match:
                corner = match.group(1)
                if corner not in CORNERS:
                    raise ReportError(f"line {number}: unknown corner {corner}")
                if any(name.endswith(f"_{corner}_ns") for name in figures):
                    raise ReportError(f"line {number}: corner {corner} reported twice")
            continue

        match = END.match(line)
        if match:
            if match.group(1) != corner:
                raise ReportError(f"line {number}: block of {corner} ends as {match.group(1)}")
            corner = None
            continue

        match = SLACK.match(line)
        if not match:
            raise ReportError(f"line {number}: unparsed line in the {corner} block: {line!r}")
        name = f"{CHECKS[match.group(1)]}_slack_{corner}_ns"
        if name in figures:
            raise ReportError(f"line {number}: {name} reported twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"line {number}: slack is not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise ReportError(f"line {number}: slack is not finite: {match.group(2)!r}")
        figures[name] = value

    if corner is not None:
        raise ReportError(f"block of {corner} does not end")
    expected = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS.values()]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    return {name: figures[name] for name in expected}


def parse_route(metrics_text, drc_text):
    """Violations left after detailed routing, checked against the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_KEY}")
    violations = metrics[ROUTE_KEY]
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise ReportError(f"{ROUTE_KEY} is not a count: {violations!r}")

    # the router leaves its report empty when it is clean
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != violations:
        raise ReportError(f"DRC report lists {listed} violations, route metrics {violations}")
    return violations


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"no {what}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed routing DRC report")
    parser.add_argument("--route", required=True, help="detailed routing metrics (JSON)")
    parser.add_argument("--slack", required=True, help="log of slack.tcl at both corners")
    arguments = parser.parse_args(argv)
    try:
        violations = parse_route(read(arguments.route, "route metrics"),
                                 read(arguments.drc, "DRC report"))
        slack = parse_slack(read(arguments.slack, "slack log"))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for name, value in slack.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
