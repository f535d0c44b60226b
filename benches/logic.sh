#!/usr/bin/env bash
# Self-checking logic bench: the logic closed around the loop model over the cases in tests/cases/logic.
source "$(dirname "$0")/lib.sh"

ROOT=$(pwd)
BENCH=$ROOT/build/model/yt_logic_bench
CASES=$ROOT/tests/cases/logic/cases.txt
[ -x "$BENCH" ] || fail "$BENCH is not built; run make model first"
[ -f "$CASES" ] || fail "$CASES is missing"
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set; run this bench through signoff}"

# The sampler, counter and start-up take the fixed figures of YT_LOGIC_OPTIONS (benches/lib.sh).
echo "# sampler aperture 134 ps (doc/notes/sampler-aperture.md, tt, before the matched gate drive) and delay 97.8 ps (cycles bench, ss)"
echo "# counter step 5.22 and stale reads' end 7.16 sextants after entry into sextant 0, the latest of the counter timing runs and the counter bench (ss, doc/notes/counter-edge-drawn-block.md)"
echo "# start-up 2 us and 0.5 us time constant, fixed; noise -100 dBc/Hz at 10 MHz unless a case sets it"
"$BENCH" "$CASES" "${YT_LOGIC_OPTIONS[@]}" | tee logic.out
# listed_misses is printed for the record only, no row judges it
yt_value logic.out listed_misses > /dev/null

# Icarus reset test of the logic
"$ROOT/benches/icarus.sh" yt_logic_reset_tb reset_unknowns "$ROOT/benches/tb/yt_logic_reset_tb.sv" | tee reset.out

# Icarus band-search and sequencer cases around the behavioural ring table
"$ROOT/benches/icarus.sh" yt_search_tb search_cases,search_failures,search_listed_misses "$ROOT/benches/tb/yt_ring_table.sv" \
    "$ROOT/benches/tb/yt_search_tb.sv" | tee search.out
[ "$(yt_value search.out search_cases)" -gt 0 ] || fail "the search testbench ran no cases"
