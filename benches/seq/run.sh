#!/usr/bin/env bash
# Sequencer testbench around the macro model, in Icarus
# Usage: benches/seq/run.sh [sequencer source], from the project root
set -euo pipefail
sequencer=${1:-rtl/nz_seq.sv}
work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/seq_tb.vvp" "$sequencer" model/nz_top_model.sv benches/seq/seq_tb.sv
vvp -n "$work/seq_tb.vvp" | tee "$work/seq.log"

# The count is printed only at the end of the testbench
grep -Eq '^failures = [0-9]+$' "$work/seq.log" || { echo "seq: the testbench did not reach its end" >&2; exit 1; }
