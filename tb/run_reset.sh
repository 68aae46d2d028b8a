#!/usr/bin/env bash
# SAR controller reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 2
    fi
done

# Compile
echo "compiling sar_logic with the reset testbench"
iverilog -g2012 -Wall -Wno-timescale -I "$root/tb" -o "$work/reset.vvp" \
    "$root/rtl/sar_logic.sv" "$root/tb/sar_logic_reset_tb.sv"

# Simulate
echo "simulating"
status=0
vvp -n "$work/reset.vvp" >"$work/reset.log" 2>&1 || status=$?
sed 's/^/  /' "$work/reset.log" | grep -v '^  unknown_outputs = '

# Print the figure from a finished run only
# Require the closing line as well as a zero exit, so that a run cut short
# never passes on a figure printed before it stopped.
if [ "$status" -ne 0 ] || ! grep -q '^reset test done$' "$work/reset.log"; then
    echo "error: the reset test did not finish (vvp exit $status)" >&2
    exit 1
fi
figures=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 1 ]; then
    echo "error: no single unknown_outputs line in $work/reset.log" >&2
    exit 1
fi
echo "$figures"
