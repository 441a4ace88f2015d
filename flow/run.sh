#!/usr/bin/env bash
# ilpll_ctrl through the stock OpenROAD flow, timed at the slow and fast corners
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(pwd)/build/flow
results=$work/results/ihp-sg13g2/ilpll_ctrl/base
reports=$work/reports/ihp-sg13g2/ilpll_ctrl/base
logs=$work/logs/ihp-sg13g2/ilpll_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -d "$FLOW_HOME" ] || fail "no OpenROAD flow at FLOW_HOME"
[ -d "$rules" ] || fail "no RC rules at $rules"

rm -rf "$work"
mkdir -p "$work"

# place and route
# a stale result would pass for a new one, so every run starts from an empty folder
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
[ -f "$results/5_route.odb" ] || fail "the flow wrote no routed database"

# sign-off corners
for corner in slow fast typical; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib rc=max ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib rc=min ;;
        typical) liberty=sg13g2_stdcell_typ_1p20V_25C.lib rc=nom ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$flow_dir/ilpll_ctrl.sdc \
            FLOW_LIBERTY=$platform/lib/$liberty FLOW_RC_RULES=$rules/ihp-sg13g2.$rc.magic.rules \
            openroad -no_init -no_splash -exit "$flow_dir/report.tcl" > "$work/report_$corner.log" 2>&1; then
        tail -n 20 "$work/report_$corner.log" >&2
        fail "the $corner report stopped, see $work/report_$corner.log"
    fi
done

# detailed-route violations from the router's own count after its last pass
drc=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"])
EOF
) || fail "no detailed-route violation count in $logs/5_2_route.json"

grep -h -E '^[a-z_0-9]+ = ' "$work"/report_{slow,fast,typical}.log > "$work/figures.txt" || true
antennas=$(sed -n 's/^antenna_violations = //p' "$work/figures.txt")
[ -n "$antennas" ] || fail "no antenna count"
cat "$work/figures.txt"
echo "drc_violations = $drc"
echo "route_violations = $((drc + antennas))"

for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
        cell_area_um2 cell_count power_typical_mw; do
    grep -q "^$name = " "$work/figures.txt" || fail "no $name"
done
