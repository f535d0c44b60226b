#!/usr/bin/env bash
# Self-checking logic bench: the logic closed around the loop model over the cases in tests/cases/logic.
source "$(dirname "$0")/lib.sh"

ROOT=$(pwd)
BENCH=$ROOT/build/model/yt_logic_bench
CASES=$ROOT/tests/cases/logic/cases.txt
[ -x "$BENCH" ] || fail "$BENCH is not built; run make model first"
[ -f "$CASES" ] || fail "$CASES is missing"
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set; run this bench through signoff}"

# The sampler, counter and start-up take fixed figures, each at the hard end of what the benches
# measure. The counter timing runs and the counter bench put the count's step 4.33 to 5.22 sextants
# after entry into sampled sextant 0 and the end of the stale reads at up to 7.16, so the bench
# takes the latest of each (ss): the counter clocked at sextant 4, its step 1.22 and the stale
# reads' end 3.16 after.
echo "# sampler aperture 134 ps (doc/notes/sampler-aperture.md, tt, before the matched gate drive) and delay 97.8 ps (cycles bench, ss)"
echo "# counter step 5.22 and stale reads' end 7.16 sextants after entry into sextant 0, the latest of the counter timing runs and the counter bench (ss, doc/notes/counter-edge-drawn-block.md)"
echo "# start-up 2 us and 0.5 us time constant, fixed; noise -100 dBc/Hz at 10 MHz unless a case sets it"
"$BENCH" "$CASES" --aperture-ps 134 --delay-ps 97.8 --counter-edge 4 --count-delay 1.22 --ripple-end 3.16 \
    --start-delay-us 2 --start-tau-us 0.5 --pn-dbc -100 | tee logic.out
# listed_misses is printed for the record only, no row judges it
yt_value logic.out listed_misses > /dev/null

# Icarus reset test of the logic
"$ROOT/benches/icarus.sh" yt_logic_reset_tb reset_unknowns "$ROOT/benches/tb/yt_logic_reset_tb.sv" | tee reset.out

# Icarus band-search and sequencer cases around the behavioural ring table
"$ROOT/benches/icarus.sh" yt_search_tb search_cases,search_failures,search_listed_misses "$ROOT/benches/tb/yt_ring_table.sv" \
    "$ROOT/benches/tb/yt_search_tb.sv" | tee search.out
[ "$(yt_value search.out search_cases)" -gt 0 ] || fail "the search testbench ran no cases"
