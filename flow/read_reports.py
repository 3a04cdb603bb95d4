#!/usr/bin/env python3
"""Figures of the routed logic from the final report and the detailed-route log."""
import argparse
import re
import sys

CORNERS = ("slow", "fast")
SECTIONS = ("constraints", "timing", "antenna", "area")


class ReportError(Exception):
    pass


def number(text, what):
    # float() would also take inf and nan
    if not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", text):
        raise ReportError(f"{what}: '{text}' is not a number")
    return float(text)


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: '{text}' is not a count")
    return int(text)


def sections(text):
    found = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("section "):
            current = line.split(None, 1)[1]
            if current in found:
                raise ReportError(f"section {current} appears twice")
            found[current] = []
        elif current and line == f"end {current}":
            current = None
        elif current:
            found[current].append(line)
    if current:
        raise ReportError(f"section {current} has no end")
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ReportError("missing section " + ", ".join(missing))
    return found


def fields(lines, section):
    values = {}
    for line in lines:
        words = line.split()
        if len(words) < 2:
            raise ReportError(f"{section}: unparsed line '{line}'")
        values[" ".join(words[:-1])] = words[-1]
    return values


def read_final(text):
    """Worst slacks, antenna violations, area and cells from report.tcl's output."""
    # a warning while the design and its constraints were read means the timing can't be trusted
    warnings = re.findall(r"^(?:Warning|Error|\[WARNING|\[ERROR).*$", text, re.MULTILINE)
    if warnings:
        raise ReportError("final report: " + warnings[0])
    found = sections(text)

    # check_setup prints nothing when every endpoint is constrained
    if found["constraints"]:
        raise ReportError("constraints: " + "; ".join(found["constraints"][:3]))

    timing = fields(found["timing"], "timing")
    figures = {}
    for check in ("setup", "hold"):
        slacks = {}
        for corner in CORNERS:
            key = f"{check} {corner}"
            if key not in timing:
                raise ReportError(f"timing: no {key} slack")
            slacks[corner] = number(timing[key], f"timing {key}")
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner]
        figures[f"{check}_slack_ns"] = min(slacks.values())

    antenna = fields(found["antenna"], "antenna")
    if "violations" not in antenna:
        raise ReportError("antenna: no violation count")
    figures["antenna_violations"] = count(antenna["violations"], "antenna violations")

    area = fields(found["area"], "area")
    for key in ("cells", "area_um2"):
        if key not in area:
            raise ReportError(f"area: no {key}")
    figures["cells"] = count(area["cells"], "cells")
    figures["area_um2"] = number(area["area_um2"], "area")
    return figures


def read_route_log(text):
    """Violations left by the detailed router: its last count, which a completed pass must close."""
    counts = list(re.finditer(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE))
    if not counts:
        raise ReportError("route log: no violation count")
    if not re.search(r"Complete detail routing", text[counts[-1].end():]):
        raise ReportError("route log: detailed routing did not complete")
    return count(counts[-1].group(1), "route violations")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--final", required=True, help="output of report.tcl")
    parser.add_argument("--route-log", required=True, help="detailed-route log")
    args = parser.parse_args(argv)
    try:
        with open(args.final) as file:
            figures = read_final(file.read())
        with open(args.route_log) as file:
            figures["route_violations"] = read_route_log(file.read())
    except (OSError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "antenna_violations",
                 "area_um2", "cells", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        value = figures[name]
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
