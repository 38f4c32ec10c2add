#!/usr/bin/env bash
# fe_seq reset test in Icarus, prints unknown_outputs = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seqreset}
mkdir -p "$out"

iverilog -g2012 -Wall -s fe_seq_reset_tb -o "$out/fe_seq_reset_tb.vvp" "$root/rtl/fe_seq.sv" "$root/tests/fe_seq_reset_tb.sv"
vvp -n "$out/fe_seq_reset_tb.vvp" > "$out/fe_seq_reset.log" 2>&1 || { cat "$out/fe_seq_reset.log"; exit 1; }
cat "$out/fe_seq_reset.log"

# a run that ends without its count is a failure, not a pass
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/fe_seq_reset.log"
