#!/usr/bin/env bash
# nz_seq through the stock OpenROAD flow, then its routing, timing and leakage figures
# Usage: flow/run.sh, from the project root
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)
reports="$work/orfs/reports/ihp-sg13g2/nz_seq/base"

# A fresh run, so no stale result is reused
rm -rf "$work/orfs"
mkdir -p "$work"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
if ! "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/report.tcl" > "$work/report.log" 2>&1; then
  tail -n 30 "$work/report.log" >&2
  echo "flow: the report failed, see $work/report.log" >&2
  exit 1
fi

python3 flow/figures.py "$reports/figures.rpt" "$reports/5_route_drc.rpt"
