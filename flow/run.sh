#!/usr/bin/env bash
# Flow bench: yt_logic through the kit's stock OpenROAD flow, with its figures
source "$(dirname "$0")/../benches/lib.sh"

ROOT=$(pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/flow}
BENCH=$ROOT/build/model/yt_logic_bench
LIB=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no ORFS flow at $FLOW_HOME"
[ -x "$BENCH" ] || fail "$BENCH is not built; run make model first"
for tool in openroad yosys iverilog vvp; do
    command -v $tool > /dev/null || fail "$tool is not on PATH"
done
mkdir -p "$OUT"
export SIGNOFF_DIR=$OUT
trap yt_core_minutes EXIT
cd "$OUT"
rm -rf orfs && mkdir orfs

# The port record: the logic bench's model, at its fixed figures, from a cold start at ratio 23.0
# into Track (tests/cases/logic/activity.txt)
"$BENCH" "$ROOT/tests/cases/logic/activity.txt" "${YT_LOGIC_OPTIONS[@]}" --ports "$OUT/ports.txt" > activity.out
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

# The port record replayed through the routed netlist, with the kit's cell models (combinational
# cells without delay, flip-flops 1 ns): its outputs against the RTL's at every edge, and the
# switching of every pin over 200 to 300 us, in Track, for the power figure
VERILOG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o replay.vvp "$ROOT/flow/tb/yt_logic_replay_tb.v" \
    "$RESULTS/6_final.v" "$VERILOG/primitives.v" "$VERILOG/sky130_fd_sc_hd.v" > replay_build.log 2>&1 \
    || { cat replay_build.log; fail "the routed netlist did not compile in Icarus"; }
vvp -n replay.vvp +ports="$OUT/ports.txt" +vcd="$OUT/replay.vcd" +from=8000 > replay.log 2>&1 \
    || { tail -n 20 replay.log; fail "the replay failed"; }
grep -E '^(# edge|replay_)' replay.log
for name in replay_cycles replay_compared replay_mismatches; do
    yt_value replay.log $name > /dev/null
done

# Slack at the slow and fast corners, derate, power and area
run_report() {
    YT_RESULTS=$RESULTS YT_CORNER=$1 YT_LIB=$LIB/$2 YT_VCD=$OUT/replay.vcd \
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
