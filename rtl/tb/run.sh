#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -s trim_sar_tb -o "$out/trim_sar_tb.vvp" rtl/trim_sar.sv \
  rtl/tb/trim_sar_bench.sv rtl/tb/trim_sar_reset_test.sv rtl/tb/trim_sar_tb.sv
vvp -n "$out/trim_sar_tb.vvp" | tee "$out/trim_sar_tb.log"

# A run that stops before its figures fails
grep -q '^failures = [0-9]' "$out/trim_sar_tb.log"
grep -q '^unknown_outputs = [0-9]' "$out/trim_sar_tb.log"
