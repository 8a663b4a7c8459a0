#!/usr/bin/env python3
"""Encoder flow report reader"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# CTS dummy loads have no output net, so OpenSTA lists them as unannotated
DUMMY_LOAD = re.compile(r"clkload\d+/\S+$")

CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
END_LINE = re.compile(r"^End of corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: cannot read '{text}' as a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite slack")
    return value


def route_violations(metrics_text, drc_text):
    """Detailed-route violations from the route step's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is '{count}', not a count")

    listed = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if listed != count:
        raise ReportError(f"{ROUTE_METRIC} is {count} but the DRC report lists {listed}")
    return count


def corner_slacks(lines, corner):
    """Worst setup and hold slack of one corner's OpenSTA report."""
    where = f"corner {corner}"
    paths = {"max": [], "min": []}
    worst = {}
    path_type = None
    unannotated = None
    listed = []
    partial = None

    for line in lines:
        if match := PATH_TYPE.match(line):
            path_type = match.group(1)
        elif match := PATH_SLACK.match(line):
            if path_type is None:
                raise ReportError(f"{where}: a slack line outside a path report")
            paths[path_type].append(number(match.group(1), where))
            path_type = None
        elif match := WORST.match(line):
            kind = match.group(1)
            if kind in worst:
                raise ReportError(f"{where}: worst {kind} slack given twice")
            worst[kind] = number(match.group(2), where)
        elif match := UNANNOTATED.match(line):
            unannotated = int(match.group(1))
        elif match := PARTIAL.match(line):
            partial = int(match.group(1))
        elif unannotated is not None and partial is None and line.strip():
            listed.append(line.strip())

    if unannotated is None or partial is None:
        raise ReportError(f"{where}: no parasitic annotation report")
    if partial or len(listed) != unannotated:
        raise ReportError(f"{where}: {unannotated} unannotated and {partial} partly annotated drivers")
    for driver in listed:
        if not DUMMY_LOAD.match(driver):
            raise ReportError(f"{where}: {driver} has no parasitics")

    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        if not paths[kind]:
            raise ReportError(f"{where}: no {kind} path reported")
        if kind not in worst:
            raise ReportError(f"{where}: no worst {kind} slack line")
        least = min(paths[kind])
        if abs(least - worst[kind]) > 1e-4:
            raise ReportError(f"{where}: worst {kind} slack {worst[kind]} differs from the "
                              f"least path slack {least}")
        slacks[check] = least
    return slacks


def sta_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, from the reports of sta.tcl."""
    sections = {}
    current = None
    for line in text.splitlines():
        if match := CORNER_LINE.match(line):
            if current is not None:
                raise ReportError(f"corner {current[0]} has no end line")
            name = match.group(1)
            if name in sections:
                raise ReportError(f"corner {name} is reported twice")
            current = (name, [])
        elif match := END_LINE.match(line):
            if current is None or match.group(1) != current[0]:
                raise ReportError(f"end of corner {match.group(1)} without its start")
            sections[current[0]] = corner_slacks(current[1], current[0])
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise ReportError(f"corner {current[0]} has no end line")

    missing = [name for name in corners if name not in sections]
    if missing:
        raise ReportError(f"no report of corner {', '.join(missing)}")
    extra = [name for name in sections if name not in corners]
    if extra:
        raise ReportError(f"unexpected corner {', '.join(extra)}")
    return sections


def figures(metrics_text, drc_text, sta_text):
    """The bench's figures, in the order they are printed."""
    values = {"route_violations": route_violations(metrics_text, drc_text)}
    slacks = sta_slacks(sta_text)
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    return values


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--sta", nargs="+", required=True)
    options = parser.parse_args()

    try:
        values = figures(read(options.route_metrics), read(options.drc),
                         "".join(read(path) for path in options.sta))
    except ReportError as error:
        print(f"encoder_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
