import json
import math
import sys

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
ROUTE_KEY = "detailedroute__route__drc_errors"
# OpenSTA gives 1e30 for a corner or check with no constrained path
NO_PATH = 1e29


class ReportError(Exception):
    """A report that is missing, or from which a figure cannot be read."""


def route_violations(path):
    """Violations left after detailed routing, from the flow's 5_2_route.json."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: cannot read the route report ({error.strerror})") from error
    except ValueError as error:
        raise ReportError(f"{path}: the route report is not JSON ({error})") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path}: the route report has no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    # bool is an int in Python, and a count is never true or false
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def corner_slacks(path):
    """Each corner's worst slack in ns, the lower of setup (max) and hold (min), from flow/slack.tcl's lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the slack log ({error.strerror})") from error
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "SLACK":
            continue
        # every SLACK line is read, so that a garbled one fails rather than being passed over
        if len(words) != 4 or words[1] not in CORNERS or words[2] not in CHECKS:
            raise ReportError(f"{path}: garbled slack line {line.strip()!r}")
        _, corner, check, text = words
        key = (corner, check)
        if key in found:
            raise ReportError(f"{path}: two slack lines for {corner} {check}")
        try:
            value = float(text)
        except ValueError as error:
            raise ReportError(f"{path}: the {corner} {check} slack {text!r} is not a number") from error
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{path}: the {corner} {check} slack is {text}: no constrained path")
        found[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ReportError(f"{path}: no slack line for {', '.join(missing)}")
    return {corner: min(found[(corner, check)] for check in CHECKS) for corner in CORNERS}


def figures(route_json, slack_log):
    slacks = corner_slacks(slack_log)
    return {"route_violations": route_violations(route_json),
            "slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m flow.report 5_2_route.json slack.log", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except ReportError as error:
        # nothing is printed on stdout when a figure cannot be made
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.6g}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
