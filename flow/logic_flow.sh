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
python3 "$root/flow/flow_figures.py" "$logs"
