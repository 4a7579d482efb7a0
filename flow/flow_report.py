#!/usr/bin/env python3
# Trim logic flow figures

import argparse
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# section lines of report_corner.tcl, in order
SECTIONS = ("limits", "violators", "unconstrained", "end")

# report_check_types titles, the figure's word and the value column's heading
LIMITS = {"max slew": ("slew", "Slew"), "max capacitance": ("capacitance", "Cap"),
          "max fanout": ("fanout", "Fanout")}

# OpenSTA leaves a fanout slack of -1 blank
LIMIT_ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+(?:{NUMBER}\s+)?\((MET|VIOLATED)\)$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")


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
    """Return slacks (ns), route markers and check counts from one corner's timing log."""
    name = one_match(r"^corner (\S+)$", text, "corner name")
    if name != corner:
        raise ReportError(f"timing log is for corner {name}, not {corner}")
    one_match(r"^\s*time (1ns)$", text, "time unit of 1ns")
    setup = float(one_match(rf"^worst slack max {NUMBER}$", text, f"setup slack at {corner}"))
    hold = float(one_match(rf"^worst slack min {NUMBER}$", text, f"hold slack at {corner}"))
    markers = int(one_match(r"^route markers (\d+)$", text, f"route markers at {corner}"))

    sections = split_sections(text, corner)
    checks = count_limit_violations(sections["limits"], sections["violators"], corner)
    checks["unconstrained"] = count_unconstrained(sections["unconstrained"], corner)
    return setup, hold, markers, checks


def split_sections(text, corner):
    """Return the text under each section line of one corner's timing log."""
    marks = list(re.finditer(r"^section (\S+)$", text, flags=re.MULTILINE))
    names = [mark.group(1) for mark in marks]
    if names != list(SECTIONS):
        raise ReportError(f"sections at {corner}: found {' '.join(names) or 'none'}, "
                          f"expected {' '.join(SECTIONS)}")
    ends = [mark.start() for mark in marks[1:]]
    return {mark.group(1): text[mark.end():end] for mark, end in zip(marks, ends)}


def read_limit_report(text, where):
    """Return the status of every row under each title of one report_check_types report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    rows = {}
    index = 0
    while index < len(lines):
        title = lines[index]
        if title not in LIMITS:
            raise ReportError(f"{where}: unexpected line {title!r}")
        kind, heading = LIMITS[title]
        if kind in rows:
            raise ReportError(f"{where}: {title} is reported twice")

        # heading and rule
        header = lines[index + 1:index + 3]
        if (len(header) != 2 or not re.fullmatch(rf"Pin\s+Limit\s+{heading}\s+Slack", header[0])
                or not re.fullmatch(r"-+", header[1])):
            raise ReportError(f"{where}: {title} has no table heading")
        index += 3

        # one row a pin
        rows[kind] = []
        while index < len(lines) and lines[index] not in LIMITS:
            match = LIMIT_ROW.match(lines[index])
            if not match:
                raise ReportError(f"{where}: unparsed line under {title}: {lines[index]!r}")
            rows[kind].append(match.group(5))
            index += 1
        if not rows[kind]:
            raise ReportError(f"{where}: {title} has no rows")
    return rows


def count_limit_violations(limits_text, violators_text, corner):
    """Count the pins over each limit, and check them against each limit's worst pin."""
    worst = read_limit_report(limits_text, f"limits at {corner}")
    violators = read_limit_report(violators_text, f"violators at {corner}")
    counts = {}
    for title, (kind, _) in LIMITS.items():
        # A limit that no pin has prints no worst pin, and its count would mean nothing.
        if kind not in worst:
            raise ReportError(f"limits at {corner}: no {title} limit is set")
        if len(worst[kind]) != 1:
            raise ReportError(f"limits at {corner}: {len(worst[kind])} worst pins under {title}")
        listed = violators.get(kind, [])
        if "MET" in listed:
            raise ReportError(f"violators at {corner}: a pin under {title} meets its limit")
        if (worst[kind][0] == "VIOLATED") != bool(listed):
            raise ReportError(f"{title} at {corner}: the worst pin is {worst[kind][0]}, "
                              f"and {len(listed)} pins are listed as violators")
        counts[kind] = len(listed)
    return counts


def count_unconstrained(text, corner):
    """Count the endpoints that check_setup lists as unconstrained (nothing when there are none)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        return 0
    match = UNCONSTRAINED.match(lines[0].strip())
    if not match:
        raise ReportError(f"unconstrained endpoints at {corner}: unparsed line {lines[0]!r}")
    count = int(match.group(1))
    pins = lines[1:]
    if len(pins) != count or not all(re.fullmatch(r"\s+\S+", pin) for pin in pins):
        raise ReportError(f"unconstrained endpoints at {corner}: {count} announced, "
                          f"{len(pins)} lines listed")
    return count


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
        setup, hold, markers, checks = read_corner_log(corner_texts[corner], corner)
        if markers != violations:
            raise ReportError(
                f"the final database holds {markers} route markers at {corner}, "
                f"the DRC report {violations}")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        for kind in ("slew", "capacitance", "fanout"):
            result[f"{kind}_violations_{corner}"] = checks[kind]
        result[f"unconstrained_endpoints_{corner}"] = checks["unconstrained"]
    order = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns"]
    order += [f"{kind}_{corner}" for corner in CORNERS
              for kind in ("slew_violations", "capacitance_violations", "fanout_violations",
                           "unconstrained_endpoints")]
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
