#!/usr/bin/env bash
# SAR logic bench on the model
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"
source "$root/tb/bench.sh"
require_tools iverilog vvp

# Compile
echo "compiling sar_logic and the model with the logic bench"
iverilog -g2012 -Wall -Wno-timescale -I "$root/model" -o "$work/logic_bench.vvp" \
    "$root/rtl/sar_logic.sv" "$root/model/sar_adc_model.sv" "$root/tb/logic_bench.sv"

# Simulate with the ideal parameters, noise off
echo "simulating"
status=0
vvp -n "$work/logic_bench.vvp" +parameters="$root/tests/cases/ideal_parameters.txt" \
    >"$work/logic_bench.log" 2>&1 || status=$?
print_figure "$status" "$work/logic_bench.log" "logic bench done" failures
