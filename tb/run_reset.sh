#!/usr/bin/env bash
# SAR controller reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"
source "$root/tb/bench.sh"
require_tools iverilog vvp

# Compile
echo "compiling sar_logic with the reset testbench"
iverilog -g2012 -Wall -Wno-timescale -I "$root/tb" -o "$work/reset.vvp" \
    "$root/rtl/sar_logic.sv" "$root/tb/sar_logic_reset_tb.sv"

# Simulate
echo "simulating"
status=0
vvp -n "$work/reset.vvp" >"$work/reset.log" 2>&1 || status=$?
print_figure "$status" "$work/reset.log" "reset test done" unknown_outputs
