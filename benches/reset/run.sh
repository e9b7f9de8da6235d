#!/usr/bin/env bash
# Reset test of the sequencer inside the macro model, in Icarus
# Usage: benches/reset/run.sh [sequencer source], from the project root
set -euo pipefail
sequencer=${1:-rtl/nz_seq.sv}
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/reset_tb.vvp" "$sequencer" model/nz_top_model.sv benches/reset/reset_tb.sv
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"

# The count is printed only once every reset reached its moment
grep -Eq '^unknown = [0-9]+$' "$work/reset.log" || { echo "reset: the test did not reach its end" >&2; exit 1; }
