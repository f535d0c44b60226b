#!/usr/bin/env bash
# Flow bench: yt_logic through the kit's stock OpenROAD flow (ORFS on sky130hd, flow/config.mk and
# flow/yt_logic.sdc), then slack at the slow and fast corners, derate, routing, power and area from
# the routed design (flow/report.tcl). Run by signoff in SIGNOFF_DIR, or by `make flow` in build/flow.
source "$(dirname "$0")/../benches/lib.sh"

ROOT=$(pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/flow}
BENCH=$ROOT/build/model/yt_logic_bench
LIB=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no ORFS flow at $FLOW_HOME"
[ -x "$BENCH" ] || fail "$BENCH is not built; run make model first"
for tool in openroad yosys; do
    command -v $tool > /dev/null || fail "$tool is not on PATH"
done
mkdir -p "$OUT"
export SIGNOFF_DIR=$OUT
trap yt_core_minutes EXIT
cd "$OUT"
rm -rf orfs && mkdir orfs

# Switching activity at ratio 23.0 in tracking: the logic bench's model at the fixed figures of the
# logic bench, started in Acquire and recorded over 100 us of Track after the lock flag has risen
"$BENCH" "$ROOT/tests/cases/logic/activity.txt" "${YT_LOGIC_OPTIONS[@]}" --vcd "$OUT/activity.vcd" \
    --vcd-from-us 100 > activity.out
[ "$(yt_value activity.out failures)" = 0 ] || { cat activity.out; fail "the activity case did not lock and hold"; }
grep '^# pass' activity.out

# The flow, on four threads whatever the machine, so that the router's result does not move with it
start=$(date +%s)
( cd orfs && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" YT_ROOT="$ROOT" \
    NUM_CORES=4 > flow.log 2>&1 ) || { tail -n 30 orfs/flow.log; fail "the flow failed (orfs/flow.log)"; }
echo "# flow run time: $(( $(date +%s) - start )) s"
RESULTS=$OUT/orfs/results/sky130hd/yt_logic/base
LOGS=$OUT/orfs/logs/sky130hd/yt_logic/base

# Violations left by the detailed router's last iteration
violations=$(awk '/DRT-0199/ && /Number of violations/ { gsub(/\./, "", $NF); n = $NF; found = 1 }
    END { if (!found) exit 1; print n }' "$LOGS/5_2_route.log") || fail "no violation count in $LOGS/5_2_route.log"
[[ $violations =~ ^[0-9]+$ ]] || fail "unparsed violation count '$violations'"
echo "route_violations = $violations"

# Slack at the slow and fast corners, derate, power and area
run_report() {
    YT_RESULTS=$RESULTS YT_CORNER=$1 YT_LIB=$LIB/$2 YT_VCD=$OUT/activity.vcd \
        openroad -no_init -exit "$ROOT/flow/report.tcl" > "report_$1.log" 2>&1 || { tail -n 20 "report_$1.log"; fail "flow/report.tcl failed at $1"; }
    grep -E '^[a-z_0-9]+ = ' "report_$1.log" | tee -a figures.txt
}
: > figures.txt
run_report slow sky130_fd_sc_hd__ss_100C_1v60.lib
run_report fast sky130_fd_sc_hd__ff_n40C_1v95.lib
run_report typical sky130_fd_sc_hd__tt_025C_1v80.lib
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns derate_pct_slow \
    derate_pct_fast logic_power_uw core_area_um2 cell_count cell_area_um2; do
    yt_value figures.txt $name > /dev/null
done
worst() {
    awk -v a="$(yt_value figures.txt "$1")" -v b="$(yt_value figures.txt "$2")" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}
echo "setup_slack_ns = $(worst setup_slack_slow_ns setup_slack_fast_ns)"
echo "hold_slack_ns = $(worst hold_slack_slow_ns hold_slack_fast_ns)"
echo "derate_pct = $(worst derate_pct_slow derate_pct_fast)"
