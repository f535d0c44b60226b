#!/usr/bin/env bash
# Self-checking logic bench: the logic closed around the loop model over the cases in tests/cases/logic.
source "$(dirname "$0")/lib.sh"

ROOT=$(pwd)
BENCH=$ROOT/build/model/yt_logic_bench
CASES=$ROOT/tests/cases/logic/cases.txt
[ -x "$BENCH" ] || fail "$BENCH is not built; run make model first"
[ -f "$CASES" ] || fail "$CASES is missing"
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set; run this bench through signoff}"

# The sampler, counter and start-up take fixed figures. The counter bench puts the count's step
# inside sampled sextant 2 at every corner, so the bench takes its late end.
echo "# sampler aperture 134 ps (doc/notes/sampler-aperture.md, tt, before the matched gate drive) and delay 97.8 ps (cycles bench, ss)"
echo "# counter low bits 2.9 and upper bits 4.5 sextants after entry into sextant 0, the late end of the counter bench's sextant 2 (doc/notes/counter-ripple-window.md)"
echo "# start-up 2 us and 0.5 us time constant, fixed; noise -100 dBc/Hz at 10 MHz unless a case sets it"
"$BENCH" "$CASES" --aperture-ps 134 --delay-ps 97.8 --count-delay 2.9 --ripple-end 4.5 \
    --start-delay-us 2 --start-tau-us 0.5 --pn-dbc -100 | tee logic.out
# listed_misses is printed for the record only, no row judges it
yt_value logic.out listed_misses > /dev/null

# Icarus reset test of the logic
"$ROOT/benches/icarus.sh" yt_logic_reset_tb reset_unknowns "$ROOT/benches/tb/yt_logic_reset_tb.sv" | tee reset.out

# Icarus band-search and sequencer cases around the behavioural ring table
"$ROOT/benches/icarus.sh" yt_search_tb search_cases,search_failures,search_listed_misses "$ROOT/benches/tb/yt_ring_table.sv" \
    "$ROOT/benches/tb/yt_search_tb.sv" | tee search.out
[ "$(yt_value search.out search_cases)" -gt 0 ] || fail "the search testbench ran no cases"
