#!/usr/bin/env python3
"""Figures of the trim controller's OpenROAD flow, read from its route reports and the corner timing."""

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


# Detailed routing

DRC_LINES = [
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*\s*"),
    re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+"),
]

ANTENNA_LINES = [
    re.compile(r"Net: \S+"),
    re.compile(r"  Pin: +\S+ \(\S+\)"),
    re.compile(r"    Layer: \S+"),
    re.compile(r" +(Partial|Cumulative) area ratio: +[\d.]+"),
    re.compile(r" +Required ratio: +[\d.]+ \((Gate|Side|Cumulative|Cumulative side) area\)( \(VIOLATED\))? *"),
]


def _check_lines(text, patterns, name):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not any(pattern.fullmatch(line) for pattern in patterns):
            raise ReportError(f"{name}, line {number}: unexpected line {line!r}")


def _last_count(log, pattern, name):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise ReportError(f"the route log has no line '{name}'")
    return int(found[-1])


def route_drc_count(report, log):
    """Violations left by detailed routing, from its DRC report, checked against the route log's last count."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise ReportError("the route log does not show detailed routing complete")
    _check_lines(report, DRC_LINES, "DRC report")
    listed = len(re.findall(r"^violation type: ", report, re.M))
    # An empty report is a clean route, so the log's count must agree with it
    logged = _last_count(log, r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.", "Number of violations")
    if listed != logged:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {logged}")
    return listed


def antenna_count(report, log):
    """Nets that break an antenna rule after routing, from check_antennas' report and the log's last count."""
    _check_lines(report, ANTENNA_LINES, "antenna report")
    listed = len(re.findall(r"^Net: ", report, re.M))
    logged = _last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.", "Found N net violations")
    if listed != logged:
        raise ReportError(f"the antenna report lists {listed} nets and the route log counts {logged}")
    return listed


# Corner timing

def corner_slacks(report, name="timing report"):
    """(setup, hold) worst slack in ns of one corner's report, once every loaded net is annotated."""
    lines = report.splitlines()
    slacks, position = {}, 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if not line.strip():
            continue
        if match := re.fullmatch(r"Found (\d+) unannotated drivers\.", line):
            drivers = lines[position:position + int(match[1])]
            position += int(match[1])
            # The tree's dummy loads drive no net, so they have nothing to annotate
            others = [pin.strip() for pin in drivers if not re.fullmatch(r" clkload\d+/\w+", pin)]
            if len(drivers) < int(match[1]) or others:
                raise ReportError(f"{name}: drivers without parasitics: {', '.join(others) or 'list cut short'}")
            slacks["annotated"] = True
        elif match := re.fullmatch(r"Found (\d+) partially unannotated drivers\.", line):
            if int(match[1]):
                raise ReportError(f"{name}: {match[1]} drivers are only partly annotated")
            slacks["partly"] = True
        elif match := re.fullmatch(r"worst slack (max|min) (\S+)", line):
            if match[1] in slacks:
                raise ReportError(f"{name}: two worst {match[1]} slacks")
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{name}: worst {match[1]} slack is {match[2]}, so no path was timed")
            slacks[match[1]] = value
        else:
            raise ReportError(f"{name}, line {position}: unexpected line {line!r}")
    missing = [word for word in ("annotated", "partly", "max", "min") if word not in slacks]
    if missing:
        raise ReportError(f"{name}: no {', '.join(missing)} line")
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    """{corner: report text} to the least setup and hold slack over the corners, with their corners."""
    if not reports:
        raise ReportError("no corner was timed")
    found = {corner: corner_slacks(text, f"timing report of {corner}") for corner, text in reports.items()}
    setup = min((slacks[0], corner) for corner, slacks in found.items())
    hold = min((slacks[1], corner) for corner, slacks in found.items())
    return setup, hold


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True, help="detailed_route -output_drc report")
    parser.add_argument("--antennas", required=True, help="check_antennas -report_file report")
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT")
    options = parser.parse_args(arguments)
    try:
        log = _read(options.route_log)
        violations = route_drc_count(_read(options.drc), log) + antenna_count(_read(options.antennas), log)
        reports = {}
        for item in options.timing:
            corner, _, path = item.partition("=")
            if not corner or not path or corner in reports:
                raise ReportError(f"--timing {item}: give each corner once, as CORNER=REPORT")
            reports[corner] = _read(path)
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(reports)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
