#!/usr/bin/env bash
# ==============================================================================
# logic_flow.sh   sram_bist through the kit's OpenROAD flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/logic_flow
logs=$run/logs/sky130hd/sram_bist/base

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# The flow runs as a make of its own: a calling make's flags and job server
# would otherwise reach it.
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL

# Fresh run folder
rm -rf "$run"
mkdir -p "$run"

# Flow
if ! make -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" finish \
    >"$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "logic_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi

# Figures
# Slacks are the flow's final ones, on extracted parasitics with both corners
# loaded; violations are the detailed router's after its last iteration.
python3 - "$logs" <<'PYTHON'
import json
import math
import sys

logs = sys.argv[1]
figures = [
    ("setup_slack_ns",   "6_report.json",  "finish__timing__setup__ws",        float),
    ("hold_slack_ns",    "6_report.json",  "finish__timing__hold__ws",         float),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", int),
]

lines = []
for name, file, key, kind in figures:
    try:
        with open(f"{logs}/{file}") as metrics:
            value = json.load(metrics)[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"logic_flow: no {key} in {file}: {error}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"logic_flow: {key} in {file} is {value!r}, not a number")
    if kind is int and value != int(value):
        sys.exit(f"logic_flow: {key} in {file} is {value!r}, not a count")
    lines.append(f"{name} = {value:.3f}" if kind is float else f"{name} = {int(value)}")

print("\n".join(lines))
PYTHON
