#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py   slack and routing figures from the flow's logs
# ==============================================================================

import json
import math
import sys
from datetime import datetime
from pathlib import Path

# Figures
# Slacks are the flow's final ones, on extracted parasitics with both corners
# loaded. Violations are the detailed router's after its last iteration.
FIGURES = [
    ("setup_slack_ns",   "6_report.json",  "finish__timing__setup__ws",        float),
    ("hold_slack_ns",    "6_report.json",  "finish__timing__hold__ws",         float),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", int),
]


class FigureError(Exception):
    pass


def load(path):
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise FigureError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no table of metrics")
    return metrics


def value_of(metrics, path, key, kind):
    if key not in metrics:
        raise FigureError(f"no {key} in {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{key} in {path} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise FigureError(f"{key} in {path} is {value!r}, not a count")
    return value


def figures(logs):
    """Returns the figure lines and the newest modification time of the files read."""
    logs = Path(logs)
    loaded = {}
    lines = []
    for name, file, key, kind in FIGURES:
        path = logs / file
        if file not in loaded:
            loaded[file] = load(path)
        value = value_of(loaded[file], path, key, kind)
        lines.append(f"{name} = {value:.3f}" if kind is float else f"{name} = {int(value)}")
    written = max((logs / file).stat().st_mtime for file in loaded)
    return lines, datetime.fromtimestamp(written)


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py LOGS_FOLDER", file=sys.stderr)
        return 2
    try:
        lines, written = figures(arguments[0])
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"run {Path(arguments[0]).resolve()}, metrics written {written:%Y-%m-%d %H:%M}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
