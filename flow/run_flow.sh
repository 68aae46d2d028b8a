#!/usr/bin/env bash
# SAR controller place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export TMPDIR=/tmp
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$root/build/flow
base=sky130hd/sar_logic/base
results=$work/results/$base
logs=$work/logs/$base
reports=$work/reports/$base
cores=${LOGIC_FLOW_CORES:-$(nproc)}

# Check the tools
for tool in make yosys openroad klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 2
    fi
done
if [ ! -f "$flow_home/Makefile" ]; then
    echo "error: no OpenROAD flow at $flow_home" >&2
    exit 2
fi

# Clear the last run
# Start from nothing every time, so no figure can come from an older layout.
rm -rf "$work/results/$base" "$work/logs/$base" "$work/objects/$base" "$work/reports/$base"
mkdir -p "$work"

# Run the stock flow
echo "running the OpenROAD flow on $cores cores, log in $work/flow.log"
start=$(date +%s)
status=0
make -f "$flow_home/Makefile" DESIGN_CONFIG=flow/config.mk FLOW_HOME="$flow_home" \
    NUM_CORES="$cores" >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || [ ! -f "$results/6_final.odb" ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed (make exit $status)" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"
grep -E '^ +[0-9]+ +[0-9.E+]+ cells$' "$reports/synth_stat.txt" | sed 's/^ */  cells after synthesis: /' || true

# Count the route violations
# An empty report means a clean route, so the router's own closing count is
# read as well and the larger of the two is kept.
drc_report=$reports/5_route_drc.rpt
if [ ! -f "$drc_report" ]; then
    echo "error: no detailed-route report at $drc_report" >&2
    exit 1
fi
report_count=$(grep -c '^ *violation type:' "$drc_report" || true)
log_count=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
if [ -z "$log_count" ]; then
    echo "error: no violation count in $logs/5_2_route.log" >&2
    exit 1
fi
violations=$(( report_count > log_count ? report_count : log_count ))
echo "route: $report_count violations in the report, $log_count in the router log"

# Time each corner in its own session
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "timing the routed layout at the $corner corner"
    status=0
    REPORT_LIBERTY=$liberty REPORT_ODB=$results/6_final.odb REPORT_SPEF=$results/6_final.spef \
        REPORT_SDC=$root/flow/sar_logic.sdc REPORT_CORNER=$corner \
        openroad -no_init -no_splash -exit flow/report_slack.tcl \
        >"$work/timing_$corner.log" 2>&1 || status=$?
    line=$(grep -E "^corner $corner endpoints [0-9]+ setup -?[0-9.]+ hold -?[0-9.]+$" "$work/timing_$corner.log" || true)
    if [ "$status" -ne 0 ] || [ -z "$line" ] || grep -q '^\[ERROR' "$work/timing_$corner.log"; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "error: timing at the $corner corner failed (openroad exit $status)" >&2
        exit 1
    fi
    read -r _ _ _ endpoints _ corner_setup _ corner_hold <<<"$line"
    if [ "$endpoints" -lt 50 ] || grep -q 'unconstrained' "$work/timing_$corner.log"; then
        echo "error: only $endpoints timed endpoints at the $corner corner, or some unconstrained" >&2
        exit 1
    fi
    echo "  $endpoints endpoints, setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | grep . | sort -g | head -n 1)
    hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | grep . | sort -g | head -n 1)
done

# Draw the routed layout
# A failed picture costs no figure, so it only warns.
echo "drawing the routed layout"
LAYOUT_GDS=$results/6_final.gds LAYOUT_LYP=$flow_home/platforms/sky130hd/sky130hd.lyp \
    LAYOUT_PNG=$work/sar_logic_layout.png \
    klayout -zz -r flow/layout_png.py >"$work/layout_png.log" 2>&1 \
    || echo "warning: no layout picture, see $work/layout_png.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
