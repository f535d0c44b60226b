#!/usr/bin/env bash
# Model command-line tests: known answers from the hand-made band table, and refusals of bad input
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-$root/build/model}
cases=$root/tests/cases/model
model=$build/yt_model
work=$build/test_work
passed=0
failed=0
missed=0
rm -rf "$work"
mkdir -p "$work"

# The counter where the logic expects it (COUNT_EDGE 5): the counter timing run at tt puts the
# count's step 4.55 sextants and the end of the stale reads 6.02 sextants after entry into sampled
# sextant 0, so the model's counter is clocked at sextant 3 with these delays after it.
counter=(--counter-edge 3 --count-delay 1.55 --ripple-end 3.02)

pass() { passed=$((passed + 1)); echo "ok    $1"; }
fail() { failed=$((failed + 1)); echo "FAIL  $1: $2"; }

# listed NAME REASON PASSED: a test known to fail for REASON. It counts as a listed miss when PASSED is
# 0, and as a failure when PASSED is 1, so that the list has to be pruned.
listed() {
    if [ "$3" -eq 1 ]; then
        fail "$1" "listed as a miss, but it passes"
    else
        missed=$((missed + 1))
        echo "miss  $1: $2"
    fi
}

# refuse NAME PATTERN COMMAND...: must exit non-zero with one stderr line matching PATTERN
refuse() {
    local name=$1 pattern=$2 out rc
    shift 2
    out=$("$@" 2>"$work/stderr")
    rc=$?
    if [ $rc -eq 0 ]; then
        fail "$name" "exited 0"
    elif [ -n "$out" ] && grep -qv '^#' <<<"$out"; then
        fail "$name" "printed figures: $(head -n 1 <<<"$out")"
    elif [ "$(wc -l <"$work/stderr")" -ne 1 ]; then
        fail "$name" "expected one stderr line, got $(wc -l <"$work/stderr")"
    elif ! grep -qE -- "$pattern" "$work/stderr"; then
        fail "$name" "message '$(cat "$work/stderr")' lacks '$pattern'"
    else
        pass "$name"
    fi
}

# A loop on the even table, with the counter stepping where the logic expects it (inside sextant 4,
# which COUNT_EDGE 5 drops with its guard), must lock at every ratio, well inside the limit, without
# noise and with noise of -120 dBc/Hz at 10 MHz. The PVT step keeps trim 2, where the search's probe
# of band 16 runs at 906.3 MHz, 0.34 MHz under 68/3 of the reference, and the samples nearly repeat
# every three cycles. The probe gets its four count pairs at the nudge's steady offset
# (doc/notes/probe-third-ratio.md).
lock_within_limit() {
    awk '$1 == "lock_time_us" { found = 1; exit !($3 > 5 && $3 < 80) } END { if (!found) exit 1 }' <<<"$1"
}
out=$("$model" lock "$cases/bands_even.txt" --ratios 5504,5888,6144 --seeds 1 --run-us 300 \
    "${counter[@]}" 2>&1)
if lock_within_limit "$out"; then
    pass lock_noiseless
else
    fail lock_noiseless "$(grep -v '^#' <<<"$out" | head -n 2 | tr '\n' ' ')"
fi
out=$("$model" lock "$cases/bands_even.txt" --ratios 5504,5888,6144 --seeds 1 --run-us 300 \
    "${counter[@]}" --pn-dbc -120 2>&1)
if lock_within_limit "$out"; then
    pass lock_small_noise
else
    fail lock_small_noise "$(grep -v '^#' <<<"$out" | head -n 2 | tr '\n' ' ')"
fi

# A ring step of 25 MHz at 120 us, once the loop is in Track, slips the tracking loop to N + 1. The
# integer check in Track must find the slip, leave Track for Acquire, and the loop must lock again at
# N at each ratio and hold it, with no slip called while the ring was at N and every run ended.
figure() { awk -v k="$1" '$1 == k { print $3; found = 1 } END { if (!found) print "none" }' <<<"$2"; }
out=$("$model" lock "$cases/bands_even.txt" --ratios 5504,5888,6144 --seeds 1 --run-us 450 "${counter[@]}" \
    --ring-step 25@120 2>&1)
if [ "$(figure slips "$out")" = 3 ] && [ "$(figure false_slips "$out")" = 0 ] &&
    [ "$(figure unended_runs "$out")" = 0 ] && [ "$(figure lock_unheld_runs "$out")" = 0 ] &&
    awk -v t="$(figure lock_time_us "$out")" 'BEGIN { exit !(t > 120 && t < 300) }'; then
    pass ring_step_relock
else
    fail ring_step_relock "$(grep -v '^#' <<<"$out" | tr '\n' ' ')"
fi
refuse ring_step_garbled "--ring-step '25' is not MHZ@US" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --ring-step 25

# PVT step on the even table, one table scaled by 1.083 a trim code from code 4: band 15 at fine 512
# runs at 1048.02 MHz / 1.083^2 = 893.54 MHz at code 2, where the walk starts, and / 1.083 = 967.70 MHz
# at code 3. On the table with a band table for each code, 40 MHz apart, it runs at 928.02 MHz at code
# 3. Each is read in the first pair of consecutive trace rows at that code and band 15, in the walk or
# the search, from the second of them, a whole microsecond into the probe. A trace row gives the codes
# at its end, where the search may already have started.
trim_frequency() {
    awk -v code="$2" '{ here = ($2 == 6 || $2 == 2) && $3 == code && $4 == 15 }
        here && before { print $9; exit } { before = here }' <<<"$1"
}
out=$("$model" trace "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 40 "${counter[@]}" 2>&1)
a=$(trim_frequency "$out" 2)
b=$(trim_frequency "$out" 3)
if awk -v a="$a" -v b="$b" 'BEGIN { exit !(a != "" && b != "" && (a - 893.54) ^ 2 < 1e-4 && (b - 967.70) ^ 2 < 1e-4) }'; then
    pass trim_factor
else
    fail trim_factor "band 15 at codes 2 and 3: '$a' and '$b' MHz"
fi
out=$("$model" trace "$cases/bands_trims.txt" --ratios 5888 --seeds 1 --run-us 40 "${counter[@]}" 2>&1)
a=$(trim_frequency "$out" 3)
if awk -v a="$a" 'BEGIN { exit !(a != "" && (a - 928.02) ^ 2 < 1e-4) }'; then
    pass trim_table
else
    fail trim_table "band 15 at code 3: '$a' MHz"
fi
refuse trims_missing "bands_trims_missing.txt: trim code 5 has no band table" \
    "$model" lock "$cases/bands_trims_missing.txt" --ratios 5888 --seeds 1 --run-us 10
refuse trims_garbled "bands_trims_garbled.txt: line [0-9]+: not a number: '74500000O.0'" \
    "$model" lock "$cases/bands_trims_garbled.txt" --ratios 5888 --seeds 1 --run-us 10
refuse trims_slower "bands_trims_slower.txt: trim 3 band 0 is not faster than at trim 2" \
    "$model" lock "$cases/bands_trims_slower.txt" --ratios 5888 --seeds 1 --run-us 10
refuse trim_gain_negative "--pvt-gain must be positive" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --pvt-gain -1

refuse bands_missing "nothing.txt: cannot open file" "$model" lock "$work/nothing.txt" --ratios 5888 --seeds 1 --run-us 10
refuse bands_missing_end "bands_missing_end.txt: band 5 lacks a fine end" \
    "$model" lock "$cases/bands_missing_end.txt" --ratios 5888 --seeds 1 --run-us 10
refuse bands_garbled "bands_garbled.txt: line [0-9]+: not a number: '9O5000000.0'" \
    "$model" lock "$cases/bands_garbled.txt" --ratios 5888 --seeds 1 --run-us 10
refuse bands_falling "bands_falling.txt: band 9 does not rise with the fine code" \
    "$model" lock "$cases/bands_falling.txt" --ratios 5888 --seeds 1 --run-us 10
refuse points_same_current "points_same_current.txt: two ring points share the current" \
    "$model" fit "$cases/points_same_current.txt" "$cases/bands_even.txt" --out "$work/x"
refuse points_short_row "points_short_row.txt: line 2: 4 values, expected 5" \
    "$model" fit "$cases/points_short_row.txt" "$cases/bands_even.txt" --out "$work/x"
refuse ratios_garbled "--ratios: 'x5' is not a whole number|not a number" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888,x5 --seeds 1 --run-us 10
refuse window_no_lock "ratio 5888 seed 1: no lock flag within 300 us" \
    "$model" window "$cases/bands_even.txt" --ratios 5888 --seeds 1 --lock-us 100 --window-us 50 --pn-dbc -60

# ratio step from 920 to 930 MHz at band 7 (15 MHz bands, 46 MHz fine range): the first change of the
# fine code after the write is the retarget, which moves it from 334 by about 222, and updates follow
out=$("$model" step "$cases/bands_even.txt" --ratios 5888 --band 7 --fine 334 --write-cycle 100 --to 5952 --cycles 40 \
    --out "$work/step.txt" 2>&1)
if grep -qE '^step_updates = [1-9]' <<<"$out" &&
    awk '!/^#/ { if (first == "") first = $3; else if ($3 != first) { moved = 1; exit !($3 > 500) } } END { if (!moved) exit 1 }' \
        "$work/step.txt"; then
    pass step_retarget
else
    fail step_retarget "$(head -n 2 <<<"$out" | tr '\n' ' ') $(head -n 3 "$work/step.txt" 2>/dev/null | tr '\n' ' ')"
fi
refuse step_bad_band "--band or --fine lies outside the codes" \
    "$model" step "$cases/bands_even.txt" --ratios 5888 --band 32 --fine 300 --write-cycle 100 --to 5952 --cycles 40 \
    --out "$work/step.txt"

# phase step of 2 sextants in Track on the even table (45 kHz LSB): a fraction of it is left after
# 1 us (0.15 with updates every 20 cycles at the reset gain) and almost none after 3 and 10 us
out=$("$model" phase-step "$cases/bands_even.txt" --ratios 5888 --band 7 --fine 334 --sextants 2 --step-us 40 \
    --run-us 70 --out "$work/phase_step.txt" 2>&1)
if awk '$1 == "phase_left_1us" { a = $3 } $1 == "phase_left_3us" { b = $3 } $1 == "phase_left_10us" { c = $3 }
    END { exit !(a != "" && b != "" && c != "" && a > 0.05 && a < 0.5 && b > -0.15 && b < 0.15 && c > -0.2 && c < 0.2) }' \
    <<<"$out" && [ "$(grep -vc '^#' "$work/phase_step.txt")" -ge 30 ]; then
    pass phase_step_settles
else
    fail phase_step_settles "$(tr '\n' ' ' <<<"$out")"
fi
refuse phase_step_too_large "--sextants must be non-zero and smaller than 3" \
    "$model" phase-step "$cases/bands_even.txt" --ratios 5888 --band 7 --fine 334 --sextants 3.5 --step-us 40 \
    --run-us 70 --out "$work/phase_step.txt"
refuse phase_step_no_size "sextants" \
    "$model" phase-step "$cases/bands_even.txt" --ratios 5888 --band 7 --fine 334 --step-us 40 --run-us 70 \
    --out "$work/phase_step.txt"

# DAC responses: the window command takes a well-formed set and refuses broken files and a lone fine table
response() {
    printf '# step = %s\n# tail_tau_ns = %s\n' "$1" "$2"
    printf '0 1\n2 0.4\n5 0.05\n9 0.01\n'
}
response 4 2 > "$work/small.txt"
response 222 2 > "$work/large.txt"
response 1 0 > "$work/coarse.txt"
printf '# step = 4\n0 1\n2 0.4\n' > "$work/no_tail.txt"
printf '# step = 4\n# tail_tau_ns = 1\n1 1\n2 0.4\n' > "$work/late_start.txt"
out=$("$model" window "$cases/bands_even.txt" --ratios 5888 --seeds 1 --lock-us 100 --window-us 50 \
    "${counter[@]}" --dac-fine-small "$work/small.txt" --dac-fine-large "$work/large.txt" \
    --dac-coarse "$work/coarse.txt" --dac-trim "$work/coarse.txt" 2>&1)
if grep -q '^# model: .*fine changes settle as the 4 LSB table (9.0 ns, tail 2.00 ns) to the 222 LSB table' <<<"$out" &&
    grep -q '^window_err_khz = ' <<<"$out"; then
    pass dac_responses
else
    fail dac_responses "$(head -n 2 <<<"$out" | tr '\n' ' ')"
fi
refuse dac_fine_alone "--dac-fine-small and --dac-fine-large go together" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --dac-fine-small "$work/small.txt"
refuse dac_fine_order "--dac-fine-large must be measured at a larger step" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --dac-fine-small "$work/large.txt" \
    --dac-fine-large "$work/small.txt"
refuse dac_no_tail "no_tail.txt: needs both '# step = X' and '# tail_tau_ns = T'" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --dac-coarse "$work/no_tail.txt"
refuse dac_late_start "late_start.txt: the first row must be at time 0" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --dac-trim "$work/late_start.txt"
# Start-up wave: a share that steps to 1 at 5 us locks as --start-delay-us 5 does, and a 1 % step of
# the current from 100 to 140 us, the shape of a late turn-on in the DAC, holds the lock past its end
printf '0 0\n4.99e-6 0\n5e-6 1\n' > "$work/start_step.txt"
printf '0 0\n4.99e-6 0\n5e-6 1\n100e-6 1\n100.01e-6 1.01\n140e-6 1.01\n140.01e-6 1\n' > "$work/start_late.txt"
printf '0 0\n5e-6 1\n5e-6 1\n' > "$work/start_repeat.txt"
printf '1e-6 0\n5e-6 1\n' > "$work/start_late_first.txt"
wave_lock=$("$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 400 --start-wave "$work/start_step.txt" 2>&1 |
    grep '^lock_time_us = ')
delay_lock=$("$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 400 --start-delay-us 5 2>&1 |
    grep '^lock_time_us = ')
if [ -n "$wave_lock" ] && [ "$wave_lock" = "$delay_lock" ]; then
    pass start_wave_step
else
    fail start_wave_step "'$wave_lock' against '$delay_lock'"
fi
out=$("$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 400 --start-wave "$work/start_late.txt" 2>&1)
if awk '$1 == "lock_time_us" { t = $3 } END { exit !(t > 140 && t < 400) }' <<<"$out"; then
    pass start_wave_late_step
else
    fail start_wave_late_step "$(grep lock_time <<<"$out")"
fi
refuse start_wave_with_tau "--start-wave stands in place of --start-delay-us and --start-tau-us" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --start-tau-us 1 --start-wave "$work/start_step.txt"
refuse start_wave_repeat "start_repeat.txt: time 5e-06 does not increase" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --start-wave "$work/start_repeat.txt"
refuse start_wave_first "start_late_first.txt: needs at least two rows, the first at time 0" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --start-wave "$work/start_late_first.txt"
refuse supply_step_fields "--supply-step 'vdda:90:10:1' needs five fields" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --supply-step vdda:90:10:1
refuse supply_unknown "supply 'vddc' is neither vdda nor vddb" \
    "$model" lock "$cases/bands_even.txt" --ratios 5888 --seeds 1 --run-us 10 --supply-ramp vddc:0:90:10:1

# Supply steps on the even table at 920 MHz: band 7 puts the target at fine 334, nearer the Track
# limit 128 than band 6 puts it to 895 (667). At 10 ppm/mV a 90 mV step moves the ring 0.83 MHz,
# 18 LSB, and the lock holds. At 141.9 ppm/mV it moves 11.75 MHz, 261 LSB, past the limit, where the
# band hops down with no search, and the lock flag holds through the slip of about 10 cycles.
supply_run() {
    "$model" supply "$cases/bands_even.txt" --ratios 5888 --seeds 1 "${counter[@]}" \
        --vdda-ppm-mv "$1" --vddb-ppm-mv "$2" 2>&1
}
out=$(supply_run 10 -10)
if grep -qx 'supply_start_band = 7' <<<"$out" && grep -qx 'supply_start_fine = 334' <<<"$out" &&
    grep -qx 'supply_step_held = 1' <<<"$out" && grep -qx 'supply_ramp_held = 1' <<<"$out" &&
    awk '$1 == "supply_slew_mv_per_us" { found = 1; exit !($3 > 0) } END { if (!found) exit 1 }' <<<"$out"; then
    pass supply_small
else
    fail supply_small "$(grep -v '^#' <<<"$out" | tr '\n' ' ')"
fi
out=$(supply_run 141.9 -16.2)
if grep -qx 'supply_step_held = 1' <<<"$out" && grep -q '^# run seed 1 vdda: .*fine [0-9]\{1,2\} to .*lock held in Track' <<<"$out"; then
    pass supply_large
else
    fail supply_large "$(grep -v '^#' <<<"$out" | tr '\n' ' ')"
fi
refuse supply_no_sensitivity "supply needs --vdda-ppm-mv and --vddb-ppm-mv" \
    "$model" supply "$cases/bands_even.txt" --ratios 5888 --seeds 1
refuse supply_two_ratios "supply takes one ratio" \
    "$model" supply "$cases/bands_even.txt" --ratios 5888,6144 --seeds 1 --vdda-ppm-mv 1 --vddb-ppm-mv 1

# logic bench: two cases pass and a wrong expectation is counted as a failure
bench=$build/yt_logic_bench
out=$("$bench" "$cases/logic_cases.txt" 2>&1)
if grep -qx "cases = 3" <<<"$out" && grep -qx "failures = 1" <<<"$out" &&
    grep -q "^# FAIL wrong_expectation: .*no failed-search flag at the end; the lock flag rose" <<<"$out"; then
    pass logic_bench_counts
else
    fail logic_bench_counts "$(grep -v '^# pass' <<<"$out" | head -n 3 | tr '\n' ' ')"
fi
# logic bench on the table with a band table for each trim code: the PVT step keeps code 3 (928.02
# MHz against 888.02 at code 2) and the loop locks there, with the counter stepping where the logic
# expects it
out=$("$bench" "$cases/logic_trims.txt" "${counter[@]}" 2>&1)
if grep -qx "cases = 1" <<<"$out" && grep -qx "failures = 0" <<<"$out" &&
    grep -q "^# pass locks_trim_3: .*trim 3 band" <<<"$out"; then
    pass logic_bench_trims
else
    fail logic_bench_trims "$(grep -v '^# model' <<<"$out" | head -n 3 | tr '\n' ' ')"
fi
# logic bench: a listed case that fails is a listed miss, and one that passes is a failure
out=$("$bench" "$cases/logic_misses.txt" 2>&1)
if grep -qx "cases = 3" <<<"$out" && grep -qx "failures = 1" <<<"$out" && grep -qx "listed_misses = 1" <<<"$out" &&
    grep -q "^# miss missed_as_listed: .*no failed-search flag at the end" <<<"$out" &&
    grep -q "^# FAIL passes_though_listed: .*listed as a miss, but it passes" <<<"$out" &&
    grep -qx "# listed misses: missed_as_listed" <<<"$out"; then
    pass logic_bench_misses
else
    fail logic_bench_misses "$(grep -v '^# model' <<<"$out" | tr '\n' ' ')"
fi
refuse logic_bad_miss "case bad_miss: miss must be 0 or 1" "$bench" "$cases/logic_bad_miss.txt"
refuse logic_missing_file "nothing.txt: cannot open file" "$bench" "$work/nothing.txt"
refuse logic_no_expect "logic_no_expect.txt: line 1: case no_expect has no expect" "$bench" "$cases/logic_no_expect.txt"
refuse logic_bad_key "case bad_key: unknown key 'colour'" "$bench" "$cases/logic_bad_key.txt"
refuse logic_no_table "nothing.txt: cannot open file" "$bench" "$cases/logic_no_table.txt"

echo "$passed passed, $failed failed, $missed listed misses"
[ "$failed" -eq 0 ]
