#!/usr/bin/env python3
"""Slack and violation figures of the routed sequencer from the flow's reports."""

import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def worst_slacks(text):
    """Worst setup and hold slack over both corners from the output of flow/sta.tcl."""
    found = {}
    current = None
    for line in text.splitlines():
        header = re.fullmatch(r"corner (\w+) (\w+)", line.strip())
        if header:
            current = (header.group(1), header.group(2))
            continue
        row = re.fullmatch(r"clk\s+(-?\d+(?:\.\d+)?)", line.strip())
        if row and current:
            if current in found:
                raise ReportError(f"two slack rows for {current[0]} {current[1]}")
            found[current] = float(row.group(1))
            current = None
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return {check: min(found[(corner, check)] for corner in CORNERS) for check in CHECKS}


def route_violations(route_metrics, route_drc_report):
    """Violations left by the detailed router, from its metrics and its DRC report."""
    metrics = json.loads(route_metrics)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"no {key} in the route metrics")
    listed = len(re.findall(r"^\s*violation type:", route_drc_report, re.MULTILINE))
    return max(int(metrics[key]), listed)


def drc_count(text):
    """Markers in the flow's KLayout DRC report, as the flow counts them."""
    value = text.strip()
    if not re.fullmatch(r"\d+", value):
        raise ReportError(f"unreadable DRC count: {value!r}")
    return int(value)


def density_rules(deck):
    """Rules that the kit's DRC deck puts under its densityRules switch."""
    names = set()
    inside = False
    for line in deck.splitlines():
        if line.strip() == "if $densityRules":
            inside = True
        elif inside and line.rstrip() == "end":
            inside = False
        elif inside:
            names.update(re.findall(r'output\("([^"]+)"', line))
    if not names:
        raise ReportError("no density rules found in the DRC deck")
    return names


def drc_markers(report, density):
    """Markers of the DRC report, split into density rules and all others."""
    try:
        items = ElementTree.fromstring(report).iter("item")
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC report: {error}")
    other = 0
    on_density = 0
    for item in items:
        category = (item.findtext("category") or "").strip().strip("'")
        markers = len(item.findall("values/value"))
        if category in density:
            on_density += markers
        else:
            other += markers
    return other, on_density


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def main():
    if len(sys.argv) != 5:
        print("usage: figures.py STA_LOG LOG_DIR REPORTS_DIR DRC_DECK", file=sys.stderr)
        return 2
    sta_log, logs, reports, deck = (pathlib.Path(argument) for argument in sys.argv[1:])
    try:
        slacks = worst_slacks(read(sta_log))
        violations = route_violations(read(logs / "5_2_route.json"),
                                      read(reports / "5_route_drc.rpt"))
        other, on_density = drc_markers(read(reports / "6_drc.lyrdb"),
                                        density_rules(read(deck)))
        if other + on_density != drc_count(read(reports / "6_drc_count.rpt")):
            raise ReportError("the DRC report and the flow's DRC count disagree")
    except (ReportError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # The kit's global and 800 um tile density rules are judged on the filled chip, and a
    # 120 um block without Activ or GatPoly fill cannot meet them, so they get a figure of
    # their own.
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations + other}")
    print(f"density_violations = {on_density}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
