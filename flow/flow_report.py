#!/usr/bin/env python3
# Trim logic flow figures

import argparse
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def count_route_violations(text):
    """Count the entries of the detailed router's DRC report (empty when clean)."""
    count = 0
    lines = [line for line in text.splitlines() if line.strip()]
    index = 0
    while index < len(lines):
        if not lines[index].startswith("violation type:"):
            raise ReportError(f"unexpected line in the DRC report: {lines[index]!r}")
        count += 1
        index += 1
        while index < len(lines) and lines[index][0].isspace():
            index += 1
    return count


def one_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def read_corner_log(text, corner):
    """Return setup slack, hold slack (ns) and route markers from one corner's timing log."""
    name = one_match(r"^corner (\S+)$", text, "corner name")
    if name != corner:
        raise ReportError(f"timing log is for corner {name}, not {corner}")
    one_match(r"^\s*time (1ns)$", text, "time unit of 1ns")
    setup = float(one_match(rf"^worst slack max {NUMBER}$", text, f"setup slack at {corner}"))
    hold = float(one_match(rf"^worst slack min {NUMBER}$", text, f"hold slack at {corner}"))
    markers = int(one_match(r"^route markers (\d+)$", text, f"route markers at {corner}"))
    return setup, hold, markers


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def figures(drc_text, corner_texts):
    """Check the reports against each other and return the figures in print order."""
    violations = count_route_violations(drc_text)
    result = {"route_violations": violations}
    for corner in CORNERS:
        setup, hold, markers = read_corner_log(corner_texts[corner], corner)
        if markers != violations:
            raise ReportError(
                f"the final database holds {markers} route markers at {corner}, "
                f"the DRC report {violations}")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    order = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns"]
    return {name: result[name] for name in order}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the trim logic's flow figures")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args(argv)

    try:
        drc_text = read_text(args.drc)
        corner_texts = {"slow": read_text(args.slow), "fast": read_text(args.fast)}
        values = figures(drc_text, corner_texts)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
