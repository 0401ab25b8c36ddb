"""Figures of the self-test block's flow run: worst slack over the corners and violations."""

import argparse
import math
import os
import re
import sys

from meas.figures import MeasureError

SLACK = re.compile(r"^(setup_slack|hold_slack)\s+(\S+)\s*$")
CORNER = re.compile(r"^corner\s+(\S+)\s*$")
DRC_MARKER = re.compile(r"^violation type:")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")

# OpenSTA reports about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e3


def _read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def corner_slacks(path):
    """(corner, setup, hold) in ns from one report that flow/sta.tcl wrote."""
    corner = None
    slacks = {}
    for line in _read(path).splitlines():
        if not line.strip():
            continue
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: unreadable {match.group(1)} {match.group(2)!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise MeasureError(f"{path}: {match.group(1)} {value} means no constrained path")
        slacks[match.group(1)] = value
    if corner is None:
        raise MeasureError(f"{path}: no corner line")
    for name in ("setup_slack", "hold_slack"):
        if name not in slacks:
            raise MeasureError(f"{path}: no {name}")
    return corner, slacks["setup_slack"], slacks["hold_slack"]


def worst_slacks(corners):
    """Worst setup and hold slack over (corner, setup, hold), one entry for each corner."""
    if not corners:
        raise MeasureError("no timing report")
    names = [corner for corner, _, _ in corners]
    if len(set(names)) != len(names):
        raise MeasureError(f"a corner is timed twice: {names}")
    return min(setup for _, setup, _ in corners), min(hold for _, _, hold in corners)


def drc_count(path):
    """Markers in the detailed router's DRC report, which is empty when clean."""
    text = _read(path)
    count = sum(1 for line in text.splitlines() if DRC_MARKER.match(line))
    if count == 0 and text.strip():
        raise MeasureError(f"{path}: text but no violation marker")
    return count


def antenna_count(path):
    """Violating nets of the last antenna check in the routing log."""
    counts = ANTENNA_NETS.findall(_read(path))
    if not counts:
        raise MeasureError(f"{path}: no antenna check")
    return int(counts[-1])


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.flow")
    parser.add_argument("--drc", required=True, help="detailed router's final DRC report")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("timing", nargs="+", help="one report of flow/sta.tcl for each corner")
    args = parser.parse_args(argv[1:])
    try:
        corners = [corner_slacks(path) for path in args.timing]
        setup, hold = worst_slacks(corners)
        # violations are the router's DRC markers plus the nets that break an antenna rule
        violations = drc_count(args.drc) + antenna_count(args.route_log)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, corner_setup, corner_hold in corners:
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
