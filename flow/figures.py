#!/usr/bin/env python3
# ============================================================================
# figures.py  Flow figures from the check and timing logs
# ============================================================================

import argparse
import re
import sys

LINE = re.compile(r"^savor: (\w+) (\S+)\s*$")

COUNTS = ["drc_violations", "antenna_nets", "unrouted_nets"]
CORNERS = ["slow", "fast"]
CORNER_COUNTS = ["slew_violations", "capacitance_violations", "fanout_violations"]
CORNER_SLACKS = ["setup_ns", "hold_ns"]

# OpenSTA gives 1e30 as the worst slack when no path is timed.
UNTIMED_NS = 1000.0


class FigureError(Exception):
    pass


def read_values(paths):
    values = {}
    for path in paths:
        try:
            with open(path) as handle:
                lines = handle.readlines()
        except OSError as error:
            raise FigureError(f"cannot read {path}: {error}")
        for line in lines:
            if not line.startswith("savor:"):
                continue
            match = LINE.match(line)
            if not match:
                raise FigureError(f"garbled line in {path}: {line.rstrip()}")
            name, text = match.groups()
            if name in values:
                raise FigureError(f"{name} given twice")
            values[name] = text
    return values


def count(values, name):
    if name not in values:
        raise FigureError(f"{name} is missing")
    text = values[name]
    if not re.fullmatch(r"\d+", text):
        raise FigureError(f"{name} is not a count: {text}")
    return int(text)


def slack(values, name):
    if name not in values:
        raise FigureError(f"{name} is missing")
    text = values[name]
    if not re.fullmatch(r"-?\d+(\.\d+)?", text):
        raise FigureError(f"{name} is not a time: {text}")
    value = float(text)
    if abs(value) >= UNTIMED_NS:
        raise FigureError(f"{name} is {text}: no path was timed")
    return value


def figures(values):
    violations = sum(count(values, name) for name in COUNTS)
    violations += sum(count(values, f"{corner}_{name}")
                      for corner in CORNERS for name in CORNER_COUNTS)
    result = {"violations": violations}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slack(values, f"{corner}_{name}")
                                           for name in CORNER_SLACKS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)
    try:
        result = figures(read_values(args.logs))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
