#!/usr/bin/env bash
# Tests of the replay testbench, on the RTL: flow/tests/replay_test.sh WORK
source "$(dirname "$0")/../../benches/lib.sh"

ROOT=$(pwd)
WORK=${1:?usage: flow/tests/replay_test.sh WORK}
rm -rf "$WORK" && mkdir -p "$WORK" && cd "$WORK"
failures=0
check() {
    if [ "$2" != "$3" ]; then
        echo "FAIL $1: got '$2', want '$3'"
        failures=$((failures + 1))
    fi
}

"$ROOT/build/model/yt_logic_bench" "$ROOT/tests/cases/logic/activity.txt" "${YT_LOGIC_OPTIONS[@]}" \
    --ports ports.txt > activity.out
iverilog -g2012 -o replay.vvp "$ROOT/flow/tb/yt_logic_replay_tb.v" "$ROOT"/rtl/*.sv > build.log 2>&1 \
    || { cat build.log; fail "the replay testbench did not compile with the RTL"; }
replay() {
    vvp -n replay.vvp +ports="$1" +vcd=replay.vcd +from="$2" > replay.log 2>&1
}

# the RTL's own record replays clean, and one changed output bit is one mismatch
replay ports.txt 8000 || { cat replay.log; fail "the replay of the RTL's own record failed"; }
check "edges" "$(yt_value replay.log replay_cycles)" 12000
check "compared edges" "$(yt_value replay.log replay_compared)" 11998
check "own record" "$(yt_value replay.log replay_mismatches)" 0

# the lock flag (field 23) cleared on line 9001, in Track
awk 'NR == 9001 { $23 = ($23 == "1") ? "0" : "1" } { print }' ports.txt > flipped.txt
replay flipped.txt 8000 || { cat replay.log; fail "the replay of the changed record failed"; }
check "one changed bit" "$(yt_value replay.log replay_mismatches)" 1

# a short line, a record that ends at the window and a window before Track must fail
awk 'NR == 100 { $NF = "" } { print }' ports.txt > short_line.txt
if replay short_line.txt 8000 || ! grep -q 'has 26 fields' replay.log; then
    echo "FAIL a line with a field missing was read"
    failures=$((failures + 1))
fi
head -n 8000 ports.txt > ended.txt
if replay ended.txt 8000; then
    echo "FAIL a record that ends at the window's start was read"
    failures=$((failures + 1))
fi
if replay ports.txt 100 || ! grep -q 'not in Track' replay.log; then
    echo "FAIL a window that starts before Track was taken"
    failures=$((failures + 1))
fi

echo "replay tests: $failures failures"
[ "$failures" = 0 ]
