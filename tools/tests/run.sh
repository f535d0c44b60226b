#!/usr/bin/env bash
# Measurement tool tests
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-$root/build/tools}
cases=$root/tests/cases/tools
work=$build/test_work
passed=0
failed=0

pass() { passed=$((passed + 1)); echo "ok    $1"; }
fail() { failed=$((failed + 1)); echo "FAIL  $1: $2"; }

finish() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
    exit
}

rm -rf "$work"
mkdir -p "$work"
if ! "$build/make_waves" "$work"; then
    fail make_waves "cannot write the test waveforms"
    finish
fi

# check NAME "KEY:EXPECTED:TOL ..." COMMAND...
# TOL is absolute, or relative with a % suffix. Every stdout line must read "name = number".
check() {
    local name=$1 spec=$2 out rc item key expected tolerance value
    shift 2
    out=$("$@" 2>"$work/stderr")
    rc=$?
    if [ $rc -ne 0 ]; then
        fail "$name" "exit $rc: $(head -n 1 "$work/stderr")"
        return
    fi
    if [ -z "$out" ] || grep -qvE '^[A-Za-z0-9_]+ = [-+0-9.eE]+$' <<<"$out"; then
        fail "$name" "stdout is not all 'name = number' lines"
        return
    fi
    for item in $spec; do
        IFS=: read -r key expected tolerance <<<"$item"
        value=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3 }' <<<"$out")
        if [ -z "$value" ]; then
            fail "$name" "no $key in the output"
            return
        fi
        if ! awk -v v="$value" -v e="$expected" -v t="$tolerance" 'BEGIN {
                if (t ~ /%$/) { sub(/%$/, "", t); t = t / 100 * (e < 0 ? -e : e) }
                d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; then
            fail "$name" "$key = $value, expected $expected within $tolerance"
            return
        fi
    done
    pass "$name"
}

# refuse NAME PATTERN COMMAND...: must exit non-zero with one stderr line matching PATTERN
refuse() {
    local name=$1 pattern=$2 out rc
    shift 2
    out=$("$@" 2>"$work/stderr")
    rc=$?
    if [ $rc -eq 0 ]; then
        fail "$name" "exited 0"
    elif [ -n "$out" ]; then
        fail "$name" "wrote to stdout: $(head -n 1 <<<"$out")"
    elif [ "$(wc -l <"$work/stderr")" -ne 1 ]; then
        fail "$name" "expected one stderr line, got $(wc -l <"$work/stderr")"
    elif ! grep -qE -- "$pattern" "$work/stderr"; then
        fail "$name" "message '$(cat "$work/stderr")' lacks '$pattern'"
    else
        pass "$name"
    fi
}

# same_file NAME FILE EXPECTED_TEXT
same_file() {
    if [ ! -f "$2" ]; then
        fail "$1" "$2 not written"
    elif [ "$(cat "$2")" != "$3" ]; then
        fail "$1" "$2 holds '$(head -c 200 "$2")'"
    else
        pass "$1"
    fi
}

edges=$build/edges
spur=$build/spur
power=$build/power
ringfit=$build/ringfit
cycles=$build/cycles
ring_cols='v(xosc.a),v(xosc.b),v(xosc.c)'

# edges on a 913.7 MHz sine, phase 0.7 rad: first rising edge 0.9725 ns, first falling 0.4253 ns
check edges_rising "edges:182:0 freq_hz:913.7e6:0.01% t_first_s:9.725200e-10:1e-12 t_last_s:1.990681750e-7:1e-12" \
    "$edges" "$work/sine.txt" --col 'v(lo)' --level 0.9 --out "$work/sine_edges.txt"
check edges_falling "edges:183:0 freq_hz:913.7e6:0.01% t_first_s:4.252945e-10:1e-12" \
    "$edges" "$work/sine.txt" --col lo --level 0.9 --falling
check edges_window "edges:92:0 freq_hz:913.7e6:0.01% t_first_s:5.0222821e-8:1e-12 t_last_s:1.4981787e-7:1e-12" \
    "$edges" "$work/sine.txt" --col 'v(lo)' --level 0.9 --from 50e-9 --to 150e-9
check edges_list "edges:182:0 t_first_s:9.725200e-10:1e-12" \
    "$edges" "$work/sine.txt" --col 'v(lo)' --level 0.9 --out "$work/sine_edges.txt"
if [ "$(wc -l <"$work/sine_edges.txt")" -eq 182 ] &&
    awk 'NR == 1 { d = $1 - 9.7252e-10; exit !(d < 1e-12 && d > -1e-12) }' "$work/sine_edges.txt"; then
    pass edges_list_file
else
    fail edges_list_file "edge list does not hold 182 times from 0.9725 ns"
fi

# ring at 22.5 reference periods: 135 state changes in every reference interval
check ring_reference "edges:9:0 freq_hz:40e6:0.001% t_first_s:5e-9:1e-13" \
    "$edges" "$work/ring.txt" --col 'v(ref)' --level 0.9 --out "$work/ref_edges.txt"
check ring_whole "intervals:8:0 ring_steps_min:135:0 ring_steps_max:135:0 ring_steps_mean:135:0 invalid_states:0:0" \
    "$edges" "$work/ring.txt" --ring "$ring_cols" --level 0.9 --ref "$work/ref_edges.txt" --out "$work/counts.txt"
same_file ring_whole_file "$work/counts.txt" "$(printf '135\n%.0s' 1 2 3 4 5 6 7 8)"

# ring at 22.25: 133 and 134 in turn
"$edges" "$work/ring_fraction.txt" --col 'v(ref)' --level 0.9 --out "$work/ref_fraction.txt" >/dev/null 2>&1
check ring_fraction "intervals:8:0 ring_steps_min:133:0 ring_steps_max:134:0 ring_steps_mean:133.5:0" \
    "$edges" "$work/ring_fraction.txt" --ring "$ring_cols" --level 0.9 --ref "$work/ref_fraction.txt" \
    --out "$work/counts_fraction.txt"
same_file ring_fraction_file "$work/counts_fraction.txt" "$(printf '133\n134\n%.0s' 1 2 3 4)"

# node d copies a, so the states pass through 000 and 111 twice a ring cycle
check ring_invalid "ring_steps_min:135:0 invalid_states:360:0" \
    "$edges" "$work/ring.txt" --ring 'v(xosc.a),v(xosc.b),v(xosc.d)' --level 0.9 --ref "$work/ref_edges.txt" \
    --out "$work/counts_invalid.txt"

# duty: 30 and 70 % pulses at 920 MHz on a 1.6 V supply, 183 whole cycles from 1.3 ns; both
# edges at a fixed 0.9 V sit 0.0625 of the 110 ps edge inside, so the duty reads about 1.26 points low
check duty_30 "cycles:183:0 duty_pct:30:0.001 duty_min_pct:30:0.001 duty_max_pct:30:0.001 freq_hz:920e6:0.001%" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --half-of 'v(vddb)'
check duty_70 "cycles:183:0 duty_pct:70:0.001 duty_min_pct:70:0.001 duty_max_pct:70:0.001" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo70)' --half-of 'v(vddb)'
check duty_window "cycles:91:0 duty_pct:70:0.001" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo70)' --half-of 'v(vddb)' --from 50e-9 --to 150e-9
check duty_fixed_level "duty_pct:28.73:0.03" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --level 0.9
refuse duty_missing_file "nothing.txt: cannot open file" \
    "$edges" "$work/nothing.txt" --duty --col 'v(lo)' --half-of 'v(vddb)'
refuse duty_missing_supply "duty.txt: no column 'v\(vdda\)'" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --half-of 'v(vdda)'
refuse duty_garbled_row "wave_garbled.txt: line 4: not a number: '9.2000x000e-01'" \
    "$edges" "$cases/wave_garbled.txt" --duty --col 'v(lo)' --level 0.9
refuse duty_no_crossing "duty.txt: 0 whole cycles of v\(lo30\) in the window, need at least 2" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --level 1.7
refuse duty_short_window "duty.txt: 1 whole cycles of v\(lo30\) in the window, need at least 2" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --half-of 'v(vddb)' --from 10e-9 --to 12.5e-9
refuse duty_two_levels "--duty takes exactly one of --level and --half-of" \
    "$edges" "$work/duty.txt" --duty --col 'v(lo30)' --half-of 'v(vddb)' --level 0.9

# spur: AM plus PM sidebands of -30 and -45 dBc, in both orders
check spur_upper_worse "carrier_hz:920.3e6:50e3 carrier_dbfs:-0.915:0.1 spur_upper_dbc:-30:0.3 spur_lower_dbc:-45:0.3 ref_spur_dbc:-30:0.3 ref_periods:40:0" \
    "$spur" "$work/spur_upper.txt" --col 'v(lo)' --from 10e-9 --to 1.01e-6
check spur_lower_worse "carrier_hz:920.3e6:50e3 spur_upper_dbc:-45:0.3 spur_lower_dbc:-30:0.3 ref_spur_dbc:-30:0.3" \
    "$spur" "$work/spur_lower.txt" --col 'v(lo)' --from 10e-9 --to 1.01e-6
check spur_short_window "spur_upper_dbc:-30:0.3 spur_lower_dbc:-45:0.3 ref_periods:8:0.001" \
    "$spur" "$work/spur_upper.txt" --col 'v(lo)' --from 10e-9 --to 210e-9

# spur: square LO with 2 ps of edge modulation, sidebands 20 log10(pi fc dt) = -44.76 dBc
check spur_square_pm "carrier_hz:920e6:50e3 carrier_dbfs:1.163:0.1 spur_upper_dbc:-44.76:0.3 spur_lower_dbc:-44.76:0.3 ref_spur_dbc:-44.76:0.3" \
    "$spur" "$work/square_pm.txt" --col 'v(lo)' --from 10e-9 --to 1.01e-6

# power: 1.8 V * 1 mA, and (1.8 + 0.1 s) * 2 mA (1 + 0.5 s) averaging 3.65 mW
check power_deliver "power_w_0:1.8e-3:0.01% power_w_1:3.65e-3:0.01% power_w_total:5.45e-3:0.01%" \
    "$power" "$work/power.txt" --pair 'v(vdda),i(vdda)' --pair 'v(vddb),i(vddb)' --deliver
check power_plain "power_w_0:-1.8e-3:0.01% power_w_1:-3.65e-3:0.01% power_w_total:-5.45e-3:0.01%" \
    "$power" "$work/power.txt" --pair 'v(vdda),i(vdda)' --pair 'v(vddb),i(vddb)' --from 0.25e-6 --to 0.75e-6
# 1.2 V with 1 mA for 0.1 us then 3 mA for 0.3 us
check power_step_window "power_w_0:3.0e-3:0.01% power_w_total:3.0e-3:0.01%" \
    "$power" "$work/power.txt" --pair 'v(vddd),i(vddd)' --deliver --from 0.4e-6 --to 0.8e-6

# ringfit bands: worst overlap in the first pair, then in the last pair
check bands_worst_first "bands:5:0 f_low_mhz:850:1e-9 f_high_mhz:1060:1e-9 band_overlap_pct:10:1e-9 band_overlap_band:0:0 gain_max_hz_per_a:1e13:1e-3 gain_max_band:2:0 fine_codes:8:0 fine_step_min_na:8:1e-6 fine_step_max_na:15:1e-6 fine_step_khz:150:1e-6" \
    "$ringfit" bands "$cases/bands_worst_first.txt" --steps "$cases/fine_steps.txt" --codes 8
check bands_worst_last "bands:5:0 f_low_mhz:780:1e-9 f_high_mhz:990:1e-9 band_overlap_pct:-10:1e-9 band_overlap_band:3:0 gain_max_hz_per_a:1.25e13:1e-3 gain_max_band:1:0 fine_step_khz:187.5:1e-6" \
    "$ringfit" bands "$cases/bands_worst_last.txt" --steps "$cases/fine_steps.txt" --codes 8
check bands_no_steps "band_overlap_pct:10:1e-9 gain_max_hz_per_a:1e13:1e-3" \
    "$ringfit" bands "$cases/bands_worst_first.txt"
# ringfit bands with no band in the span: the gain of the band nearest it, below and above
check bands_span_above "gain_max_hz_per_a:3e13:1e-3 gain_max_band:4:0 gain_in_span:0:0 f_high_mhz:1060:1e-9" \
    "$ringfit" bands "$cases/bands_worst_first.txt" --span-lo 1100e6 --span-hi 1200e6
check bands_span_below "gain_max_hz_per_a:5e12:1e-3 gain_max_band:0:0 gain_in_span:0:0 f_low_mhz:850:1e-9" \
    "$ringfit" bands "$cases/bands_worst_first.txt" --span-lo 700e6 --span-hi 800e6

# ringfit find: the better-centred band first, then second
check find_first "band:1:0 fine:716:0 f_est_mhz:929.9951124:1e-6" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 930e6
check find_second "band:3:0 fine:205:0 f_est_mhz:970.0195503:1e-6" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 970e6
# ringfit find --nearest: a held target, then targets under the lowest and over the highest band
check find_nearest_held "band:1:0 fine:716:0 target_held:1:0" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 930e6 --nearest
check find_nearest_below "band:0:0 fine:0:0 f_est_mhz:850:1e-9 target_held:0:0" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 840e6 --nearest
check find_nearest_above "band:4:0 fine:1023:0 f_est_mhz:1060:1e-9 target_held:0:0" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 1100e6 --nearest

# ringfit fit: leave-one-out errors -0.694, -0.632 and -0.144 percent
check fit_points "fit_points:5:0 kvco_hz_per_v:1.8e9:1e-3 fit_rms_err_pct:0.5482755:1e-6 beta:0.4161176:1e-6" \
    "$ringfit" fit "$cases/ring_points.txt" --out "$work/ring"
same_file fit_osc_file "$work/ring.osc" "$(printf 'cntl_array = [1.1 1.2 1.28 1.35 1.41]\nfreq_array = [600000000 800000000 950000000 1.07e+09 1.17e+09]')"
same_file fit_load_file "$work/ring.load" "1.1, 5e-05, 1.2, 0.0001, 1.28, 0.00015, 1.35, 0.0002, 1.41, 0.00025"

# ringfit fit --check: errors +1.423 % and -2.464 %, vring -10 and +25 mV, worst in both orders
check fit_check_worst_last "fit_points:5:0 check_points:2:0 check_err_pct:-2.4635273:1e-5 check_vring_err_mv:25:1e-6" \
    "$ringfit" fit "$cases/ring_points.txt" --out "$work/ring" --check "$cases/ring_check_worst_last.txt"
check fit_check_worst_first "check_points:2:0 check_err_pct:-2.4635273:1e-5 check_vring_err_mv:25:1e-6" \
    "$ringfit" fit "$cases/ring_points.txt" --out "$work/ring" --check "$cases/ring_check_worst_first.txt"

# ringfit apply: f in log-log segments, vring linear, a fit point exact, both ends extended within 3 %
check apply_rows "rows:5:0" \
    "$ringfit" apply "$cases/ring_points.txt" --currents "$cases/band_currents.txt" --out "$work/bands_applied.txt"
same_file apply_file "$work/bands_applied.txt" "$(printf '0 0 5e-05 1.1 600000000\n0 1023 0.00012 1.232 864270643\n1 0 0.00024 1.398 1.15103198e+09\n1 1023 0.000257 1.4184 1.18300838e+09\n2 0 4.86e-05 1.0972 592969408')"

# bad input to every waveform tool
for tool in edges spur power; do
    case $tool in
    edges) run=("$edges" --level 0.9 --col) column='v(lo)' missing='v(hi)' ;;
    spur) run=("$spur" --col) column='v(lo)' missing='v(hi)' ;;
    power) run=("$power" --pair) column='v(lo),v(lo)' missing='v(lo),v(hi)' ;;
    esac
    refuse "${tool}_missing_file" "nothing.txt: cannot open file" \
        "${run[@]}" "$column" "$work/nothing.txt"
    refuse "${tool}_missing_column" "sine.txt: no column 'v\(hi\)'" \
        "${run[@]}" "$missing" "$work/sine.txt"
    refuse "${tool}_garbled_row" "wave_garbled.txt: line 4: not a number: '9.2000x000e-01'" \
        "${run[@]}" "$column" "$cases/wave_garbled.txt"
    refuse "${tool}_short_row" "wave_short_row.txt: line 4: 2 values, expected 3" \
        "${run[@]}" "$column" "$cases/wave_short_row.txt"
    refuse "${tool}_time_back" "wave_time_back.txt: line 4: time 2e-11 does not increase" \
        "${run[@]}" "$column" "$cases/wave_time_back.txt"
    refuse "${tool}_no_names" "wave_no_names.txt: first line holds numbers" \
        "${run[@]}" "$column" "$cases/wave_no_names.txt"
    refuse "${tool}_repeated_scale" "wave_repeated_scale.txt: scale column 'time' repeats" \
        "${run[@]}" "$column" "$cases/wave_repeated_scale.txt"
    refuse "${tool}_window_outside" "sine.txt: window 1e-07 .. 3e-07 s lies outside the data" \
        "${run[@]}" "$column" "$work/sine.txt" --from 100e-9 --to 300e-9
    refuse "${tool}_window_few_points" "sine.txt: window 1e-07 .. 1.00005e-07 s holds 0 points, need at least 2" \
        "${run[@]}" "$column" "$work/sine.txt" --from 100e-9 --to 100.005e-9
done

# short windows
refuse edges_too_few_edges "sine.txt: 1 rising edges of v\(lo\) in the window, need at least 2" \
    "$edges" "$work/sine.txt" --col 'v(lo)' --level 0.9 --from 1e-9 --to 2.5e-9
refuse spur_three_periods "spur_upper.txt: window 7.5e-08 s holds 3 reference periods, need at least 8" \
    "$spur" "$work/spur_upper.txt" --col 'v(lo)' --from 10e-9 --to 85e-9
refuse spur_seven_periods "holds 7.6 reference periods, need at least 8" \
    "$spur" "$work/spur_upper.txt" --col 'v(lo)' --to 190e-9
refuse ring_reference_back "reference_back.txt: reference times do not increase at entry 3" \
    "$edges" "$work/ring.txt" --ring "$ring_cols" --level 0.9 --ref "$cases/reference_back.txt" --out "$work/x.txt"
refuse ring_reference_outside "ring.txt: data does not cover the reference times" \
    "$edges" "$work/ring.txt" --ring "$ring_cols" --level 0.9 --ref "$cases/reference_late.txt" --out "$work/x.txt"
refuse ring_missing_column "ring.txt: no column 'v\(xosc.e\)'" \
    "$edges" "$work/ring.txt" --ring 'v(xosc.a),v(xosc.b),v(xosc.e)' --level 0.9 --ref "$work/ref_edges.txt" --out "$work/x.txt"

# bad ringfit tables
refuse ringfit_missing_file "nothing.txt: cannot open file" "$ringfit" bands "$work/nothing.txt"
refuse ringfit_short_row "bands_short_row.txt: line 2: 4 values, expected 5" "$ringfit" bands "$cases/bands_short_row.txt"
refuse ringfit_garbled_row "ring_points_garbled.txt: line 3: not a number: '8OOe6'" \
    "$ringfit" fit "$cases/ring_points_garbled.txt" --out "$work/x"
refuse ringfit_band_gap "bands_gap.txt: bands 0 and 2 are not adjacent" "$ringfit" bands "$cases/bands_gap.txt"
refuse ringfit_step_count "fine_steps.txt: 8 fine codes, expected 1024" \
    "$ringfit" bands "$cases/bands_worst_first.txt" --steps "$cases/fine_steps.txt"
refuse ringfit_no_band "bands_worst_first.txt: no band holds 8.4e\+08 Hz" \
    "$ringfit" find "$cases/bands_worst_first.txt" --target 840e6
refuse ringfit_apply_outside "band_currents_outside.txt: row 2: current 0.00026 A lies outside the fit 5e-05 .. 0.00025 A" \
    "$ringfit" apply "$cases/ring_points.txt" --currents "$cases/band_currents_outside.txt" --out "$work/x.txt"
refuse ringfit_apply_garbled "band_currents_garbled.txt: line 3" \
    "$ringfit" apply "$cases/ring_points.txt" --currents "$cases/band_currents_garbled.txt" --out "$work/x.txt"
refuse ringfit_apply_missing "nothing.txt: cannot open file" \
    "$ringfit" apply "$cases/ring_points.txt" --currents "$work/nothing.txt" --out "$work/x.txt"
refuse ringfit_check_outside "ring_check_outside.txt: row 1: current 3e-05 A lies outside the fit" \
    "$ringfit" fit "$cases/ring_points.txt" --out "$work/x" --check "$cases/ring_check_outside.txt"
refuse ringfit_check_garbled "ring_points_garbled.txt: line 3: not a number: '8OOe6'" \
    "$ringfit" fit "$cases/ring_points.txt" --out "$work/x" --check "$cases/ring_points_garbled.txt"
refuse ringfit_fit_falling "ring_points_falling.txt: vring does not rise at row 3" \
    "$ringfit" fit "$cases/ring_points_falling.txt" --out "$work/x"


# cycles: ring at 23.05 reference periods, 138 state changes an interval and 139 in intervals 4 and 7
tap_cols='v(tap.a),v(tap.b),v(tap.c)'
fine_cols='v(fine9),v(fine8),v(fine7),v(fine6),v(fine5),v(fine4),v(fine3),v(fine2),v(fine1),v(fine0)'
hold_cols='v(hold9),v(hold8),v(hold7),v(hold6),v(hold5),v(hold4),v(hold3),v(hold2),v(hold1),v(hold0)'
sampled=("$cycles" "$work/cycles.txt" --ref "$work/cycles_ref.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9)
# k, ring count, sampled advance and ok, without the times
intervals() { awk '{ print $1, $3, $4, $5 }' "$1" >"$1.columns"; echo "$1.columns"; }

check cycles_locked "cycles:9:0 count_errors:0:0 invalid_samples:0:0 dropped_instants:0:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --out "$work/cycles_locked.txt"
same_file cycles_locked_file "$(intervals "$work/cycles_locked.txt")" \
    "$(printf '1 138 0 1\n2 138 0 1\n3 138 0 1\n4 139 1 1\n5 138 0 1\n6 138 0 1\n7 139 1 1\n8 138 0 1\n9 138 0 1')"
# the complemented samples cover sextants 3 to 5, the others 0 to 2
check cycles_complement "cycles:9:0 count_errors:0:0 invalid_samples:0:0" \
    "${sampled[@]}" --state 'v(n2),v(n1),v(n0)'

# S2 and S0 swapped: the sampled ring runs backwards, so the one-sextant advances read 5
check cycles_swapped_bits "cycles:9:0 count_errors:2:0 invalid_samples:0:0" \
    "${sampled[@]}" --state 'v(s0),v(s1),v(s2)' --out "$work/cycles_swapped.txt"
same_file cycles_swapped_file "$(intervals "$work/cycles_swapped.txt")" \
    "$(printf '1 138 0 1\n2 138 0 1\n3 138 0 1\n4 139 5 0\n5 138 0 1\n6 138 0 1\n7 139 5 0\n8 138 0 1\n9 138 0 1')"
check cycles_swapped_low_bits "count_errors:2:0" "${sampled[@]}" --state 'v(s2),v(s0),v(s1)'

# sample 4 forced to 000 spoils intervals 4 and 5
check cycles_invalid "cycles:9:0 count_errors:2:0 invalid_samples:1:0" \
    "${sampled[@]}" --state 'v(bad2),v(bad1),v(bad0)' --out "$work/cycles_invalid.txt"
same_file cycles_invalid_file "$(intervals "$work/cycles_invalid.txt")" \
    "$(printf '1 138 0 1\n2 138 0 1\n3 138 0 1\n4 139 -1 0\n5 138 -1 0\n6 138 0 1\n7 139 1 1\n8 138 0 1\n9 138 0 1')"

# 60 ps apertures: instants 3, 6 and 9 hold a tap edge, instant 2 has one 3 ps past its end
ends="$work/cycles_ref_end.txt"
intervals_in_flight() { awk '{ print $1, $3, $4, $5, $6 }' "$1" >"$1.columns"; echo "$1.columns"; }
check cycles_aperture_locked "cycles:9:0 count_mismatches:0:0 in_flight_samples:3:0 count_errors:0:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$ends"
# sample 3 took the state after the edge 9 ps into its aperture
check cycles_aperture_late "cycles:9:0 count_mismatches:2:0 in_flight_samples:3:0 count_errors:0:0 invalid_samples:0:0" \
    "${sampled[@]}" --state 'v(late2),v(late1),v(late0)' --ref-end "$ends" --out "$work/cycles_late.txt"
# its S0 follows tap C, whose edge lies inside the aperture, so the sample is not wrong
check cycles_aperture_late_bits "wrong_samples:0:0" \
    "${sampled[@]}" --state 'v(late2),v(late1),v(late0)' --ref-end "$ends"
same_file cycles_aperture_late_file "$(intervals_in_flight "$work/cycles_late.txt")" \
    "$(printf '1 138 0 1 0\n2 138 0 1 0\n3 138 1 1 1\n4 139 0 1 1\n5 138 0 1 0\n6 138 0 1 1\n7 139 1 1 1\n8 138 0 1 0\n9 138 0 1 1')"
check cycles_late_plain "cycles:9:0 count_errors:2:0" \
    "${sampled[@]}" --state 'v(late2),v(late1),v(late0)' --out "$work/cycles_late_plain.txt"
if [ "$(awk '{ print NF }' "$work/cycles_late_plain.txt" | sort -u)" = 5 ]; then
    pass cycles_late_plain_columns
else
    fail cycles_late_plain_columns "the --out file without --ref-end does not hold five columns"
fi
# reversed state order: S2 and S0 read taps C and A, which agree only in sextants 2 and 5, so every
# sample from 3 on (sample 3 resolved into sextant 0) has a wrong bit on a tap that does not move
check cycles_aperture_reversed "count_mismatches:3:0 wrong_samples:7:0 count_errors:7:0" \
    "${sampled[@]}" --state 'v(late0),v(late1),v(late2)' --ref-end "$ends"
check cycles_aperture_swapped_bits "count_mismatches:2:0 wrong_samples:6:0 count_errors:6:0" \
    "${sampled[@]}" --state 'v(s0),v(s1),v(s2)' --ref-end "$ends"
# sample 2 took the state after the edge 63 ps after it: its S0 differs from tap C, which does not
# move inside its aperture, so intervals 2 and 3 fail although interval 3 is one in-flight sextant off
check cycles_aperture_outside "count_mismatches:2:0 in_flight_samples:3:0 wrong_samples:1:0 count_errors:2:0" \
    "${sampled[@]}" --state 'v(outside2),v(outside1),v(outside0)' --ref-end "$ends" --out "$work/cycles_outside.txt"
same_file cycles_aperture_outside_file "$(intervals_in_flight "$work/cycles_outside.txt")" \
    "$(printf '1 138 0 1 0\n2 138 1 0 0\n3 138 5 0 1\n4 139 1 1 1\n5 138 0 1 0\n6 138 0 1 1\n7 139 1 1 1\n8 138 0 1 0\n9 138 0 1 1')"

# 175 ps apertures: every sample holds one tap edge, so the difference rule alone passes up to two
# sextants on every interval
wide_ends="$work/cycles_ref_end_wide.txt"
intervals_checked() { awk '{ print $1, $3, $4, $5, $6, $7 }' "$1" >"$1.columns"; echo "$1.columns"; }
check cycles_wide_locked "cycles:9:0 count_mismatches:0:0 in_flight_samples:10:0 wrong_samples:0:0 count_errors:0:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$wide_ends"
# every sample resolved past the edge inside its aperture
check cycles_wide_resolved "count_mismatches:0:0 in_flight_samples:10:0 wrong_samples:0:0 count_errors:0:0" \
    "${sampled[@]}" --state 'v(end2),v(end1),v(end0)' --ref-end "$wide_ends"
# reversed state order: intervals 4 and 7 are two sextants off with two in-flight ends, and only
# the wrong bits fail them
check cycles_wide_reversed "count_mismatches:2:0 in_flight_samples:10:0 wrong_samples:6:0 count_errors:6:0" \
    "${sampled[@]}" --state 'v(s0),v(s1),v(s2)' --ref-end "$wide_ends" --out "$work/cycles_wide_reversed.txt"
same_file cycles_wide_reversed_file "$(intervals_checked "$work/cycles_wide_reversed.txt")" \
    "$(printf '1 138 0 1 2 0\n2 138 0 1 2 0\n3 138 0 1 2 0\n4 139 5 0 2 1\n5 138 0 0 2 2\n6 138 0 0 2 2\n7 139 5 0 2 2\n8 138 0 0 2 2\n9 138 0 0 2 2')"
# sample 5 reads the sextant before with S0 flipped while only tap B moves in its aperture
check cycles_wide_stray "count_mismatches:2:0 in_flight_samples:10:0 wrong_samples:1:0 count_errors:2:0" \
    "${sampled[@]}" --state 'v(stray2),v(stray1),v(stray0)' --ref-end "$wide_ends" --out "$work/cycles_wide_stray.txt"
same_file cycles_wide_stray_file "$(intervals_checked "$work/cycles_wide_stray.txt")" \
    "$(printf '1 138 0 1 2 0\n2 138 0 1 2 0\n3 138 0 1 2 0\n4 139 1 1 2 0\n5 138 5 0 2 1\n6 138 1 0 2 1\n7 139 1 1 2 0\n8 138 0 1 2 0\n9 138 0 1 2 0')"
# without --ref-end the bits go unchecked and the output keeps its four lines
"${sampled[@]}" --state 'v(stray2),v(stray1),v(stray0)' >"$work/cycles_stray_plain.txt" 2>&1
same_file cycles_stray_plain "$work/cycles_stray_plain.txt" \
    "$(printf 'cycles = 9\ncount_errors = 2\ninvalid_samples = 0\ndropped_instants = 0\nsextants_sampled = 3')"
check cycles_aperture_width "aperture_ps:60:0.01" "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$ends"
check cycles_aperture_width_wide "aperture_ps:175:0.01" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$wide_ends"

# Aperture starts and ends from two files each: the second start file is 20 ps late except at
# instant 4, 15 ps early, and the second end file ends 30 ps in except at instant 7, 85 ps in, so
# the earliest starts and latest ends give apertures of 60 ps, 75 ps at instant 4 and 85 ps at 7.
awk '{ printf "%.15e\n", $1 + (NR == 5 ? -15e-12 : 20e-12) }' "$work/cycles_ref.txt" >"$work/cycles_start_b.txt"
awk '{ printf "%.15e\n", $1 + (NR == 8 ? 85e-12 : 30e-12) }' "$work/cycles_ref.txt" >"$work/cycles_end_b.txt"
starts=("$work/cycles_ref.txt,$work/cycles_start_b.txt" "$work/cycles_start_b.txt,$work/cycles_ref.txt")
end_lists=("$ends,$work/cycles_end_b.txt" "$work/cycles_end_b.txt,$ends")
for order in 0 1; do
    check "cycles_aperture_lists_$order" \
        "aperture_ps:85:0.01 in_flight_samples:3:0 wrong_samples:0:0 count_errors:0:0" \
        "$cycles" "$work/cycles.txt" --ref "${starts[$order]}" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
        --state 'v(s2),v(s1),v(s0)' --ref-end "${end_lists[$order]}"
done
check cycles_aperture_list_first "aperture_ps:75:0.01" \
    "$cycles" "$work/cycles.txt" --ref "${starts[0]}" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(s2),v(s1),v(s0)' --ref-end "$ends"
refuse cycles_ref_list_short "cycles_end_short.txt: 9 times for 10 of .*cycles_ref.txt" \
    "$cycles" "$work/cycles.txt" --ref "$work/cycles_ref.txt,$cases/cycles_end_short.txt" --ring "$tap_cols" \
    --level 0.9 --delay 10e-9 --state 'v(s2),v(s1),v(s0)' --ref-end "$ends"
refuse cycles_end_list_missing "cycles_end_none.txt" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$ends,$work/cycles_end_none.txt"

# the taps sampled cover sextants 0 to 2, their complements 3 to 5
check cycles_sextants "sextants_sampled:3:0" "${sampled[@]}" --state 'v(s2),v(s1),v(s0)'
check cycles_sextants_invalid "sextants_sampled:3:0 invalid_samples:1:0" \
    "${sampled[@]}" --state 'v(bad2),v(bad1),v(bad0)'

check cycles_aperture_invalid "count_mismatches:2:0 count_errors:2:0 invalid_samples:1:0" \
    "${sampled[@]}" --state 'v(bad2),v(bad1),v(bad0)' --ref-end "$ends"
refuse cycles_end_short "cycles_end_short.txt: 9 aperture ends for 10 instants of .*cycles_ref.txt" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$cases/cycles_end_short.txt"
refuse cycles_end_before "cycles_end_before.txt: aperture end 4 at 7.995e-08 s does not lie after its instant 8e-08 s" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$cases/cycles_end_before.txt"
refuse cycles_end_late "cycles_end_late.txt: aperture end 5 at 1.3001e-07 s does not lie before the next instant 1.3e-07 s" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --ref-end "$cases/cycles_end_late.txt"

# hold nodes 80 ps behind their taps, states taking the hold level at the instant
hold_node_cols='v(hold.a),v(hold.b),v(hold.c)'
tracked=("$cycles" "$work/cycles_hold.txt" --ref "$work/cycles_ref.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9
    --ref-end "$ends")
check cycles_hold_locked "tracking_lag_ps:80:1 untracked_samplers:0:0 count_mismatches:0:0 in_flight_samples:3:0 wrong_samples:0:0 count_errors:0:0" \
    "${tracked[@]}" --state 'v(h2),v(h1),v(h0)' --hold "$hold_node_cols"
# the tap edges 9 to 63 ps before instants 0, 1, 4 and 7 have not reached the hold nodes
check cycles_hold_unused "wrong_samples:4:0 count_errors:6:0" "${tracked[@]}" --state 'v(h2),v(h1),v(h0)'
check cycles_hold_swapped_bits "wrong_samples:7:0 count_errors:7:0" \
    "${tracked[@]}" --state 'v(h0),v(h1),v(h2)' --hold "$hold_node_cols"
# a hold node 300 ps behind its tap has no partner: that sampler is untracked and every sample wrong
check cycles_hold_no_partner "untracked_samplers:1:0 wrong_samples:10:0 count_errors:9:0" \
    "${tracked[@]}" --state 'v(h2),v(h1),v(h0)' --hold 'v(hold.a),v(hold.b),v(hold.slow)'
# hold node C at 0.8 V when instant 5's gate turns off: its S0 may read either way
check cycles_hold_mid "wrong_samples:0:0 in_flight_samples:4:0" \
    "${tracked[@]}" --state 'v(h2),v(h1),v(hx0)' --hold 'v(hold.a),v(hold.b),v(hold.mid)'
check cycles_hold_mid_settled "wrong_samples:1:0 in_flight_samples:3:0" \
    "${tracked[@]}" --state 'v(h2),v(h1),v(hx0)' --hold "$hold_node_cols"
refuse cycles_hold_no_ends "cycles: --hold needs --ref-end" \
    "$cycles" "$work/cycles_hold.txt" --ref "$work/cycles_ref.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(h2),v(h1),v(h0)' --hold "$hold_node_cols"

# tracking lag alone from the same taps and hold nodes, with no sampling instants
lag_only=("$cycles" "$work/cycles_hold.txt" --lag-only --ring "$tap_cols" --level 0.9)
check cycles_lag_only "tracking_lag_ps:80:1" "${lag_only[@]}" --hold "$hold_node_cols"
check cycles_lag_only_from "tracking_lag_ps:80:1 tracking_lag_pairs:110:0" "${lag_only[@]}" --hold "$hold_node_cols" --from 200e-9
refuse cycles_lag_only_no_partner "v\(hold.slow\) pairs with v\(tap.c\) at 0 crossings, need at least 3" \
    "${lag_only[@]}" --hold 'v(hold.a),v(hold.b),v(hold.slow)'
refuse cycles_lag_only_after_data "v\(hold.a\) pairs with v\(tap.a\) at 0 crossings, need at least 3" \
    "${lag_only[@]}" --hold "$hold_node_cols" --from 1
refuse cycles_lag_only_state "--lag-only takes no --state" \
    "${lag_only[@]}" --hold "$hold_node_cols" --state 'v(h2),v(h1),v(h0)'
refuse cycles_lag_only_no_hold "--lag-only needs --hold" "${lag_only[@]}"

# fine code 500 until instant 4, 519 from instant 5
check cycles_fine_up "first_correction_lsb:19:0 correction_sign:1:0 correction_instant:5:0 count_errors:0:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$fine_cols" --target up --preset 500
check cycles_fine_down "first_correction_lsb:19:0 correction_sign:0:0 correction_instant:5:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$fine_cols" --target down --preset 500
check cycles_fine_from_519 "first_correction_lsb:-19:0 correction_sign:1:0 correction_instant:0:0" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$fine_cols" --target down --preset 519
refuse cycles_fine_none "cycles.txt: the fine code stays at the preset 500 over all 10 instants" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$hold_cols" --target up --preset 500

# counter beside a ring at 4 1/15 reference periods, low bits stepping at the entry into sextant 2
# (late: 2.6, early: 1.6), stale upper bits up to the entry into sextant 5; the sampled position
# steps 0.4 sextant, so the placed step lies within 0.2 of the true one
counted=("$cycles" "$work/counted.txt" --ref "$work/counted_ref.txt" --ring "$tap_cols" --level 0.9 --delay 4e-9)
counter_cols() { echo "v(${1}4),v(${1}3),v(${1}2),v(${1}1),v(${1}0)"; }
check counter_exact "count_samples:60:0 sextants_sampled:6:0 count_errors:0:0 count_edge:2:0 count_edge_split:0:0 stale_samples:0:0 ripple_last:-1:0 ripple_window:0:0 count_misreads:0:0 count_step:2.0:0.2 stale_reads:0:0 ripple_end:2.0:0.2" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count "$(counter_cols exact)"
check counter_late_edge "count_edge:2:0 count_edge_split:1:0 stale_samples:0:0 count_misreads:0:0 count_step:2.6:0.2" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count "$(counter_cols late)"
check counter_early_edge "count_edge:1:0 count_edge_split:1:0 stale_samples:0:0 count_misreads:0:0 count_step:1.6:0.2" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count "$(counter_cols early)"
check counter_stale "count_edge:2:0 stale_samples:$(cat "$work/counted_stale.txt"):0 ripple_last:2:0 ripple_window:3:0 count_misreads:0:0 count_step:2.0:0.2 stale_reads:$(cat "$work/counted_stale.txt"):0 ripple_end:4.8:0.2" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count "$(counter_cols stale)"
check counter_misread "count_edge:2:0 stale_samples:0:0 count_misreads:1:0" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count "$(counter_cols misread)"
refuse counter_invalid "counted.txt: sample 7 is invalid" \
    "${counted[@]}" --state 'v(bad2),v(bad1),v(bad0)' --count "$(counter_cols exact)"
refuse counter_four_columns "cycles: --count needs five column names" \
    "${counted[@]}" --state 'v(s2),v(s1),v(s0)' --count 'v(exact4),v(exact3),v(exact2),v(exact1)'

# instant 10 reads past the end of the data and the last lies beyond it
check cycles_dropped "cycles:9:0 count_errors:0:0 dropped_instants:2:0" \
    "$cycles" "$work/cycles.txt" --ref "$work/cycles_ref_late.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(s2),v(s1),v(s0)'
refuse cycles_too_few "cycles.txt: 2 instants of .*cycles_ref_short.txt are read inside the data .*need at least 3" \
    "$cycles" "$work/cycles.txt" --ref "$cases/cycles_ref_short.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(s2),v(s1),v(s0)'
refuse cycles_early "cycles.txt: data starts at 0 s, after the first instant -1e-08 s" \
    "$cycles" "$work/cycles.txt" --ref "$cases/cycles_ref_early.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(s2),v(s1),v(s0)'
refuse cycles_reference_back "reference_back.txt: instants do not increase at entry 3" \
    "$cycles" "$work/cycles.txt" --ref "$cases/reference_back.txt" --ring "$tap_cols" --level 0.9 --delay 10e-9 \
    --state 'v(s2),v(s1),v(s0)'
refuse cycles_long_delay "cycles_ref.txt: --delay 3e-08 s is not shorter than the interval ending at entry 2" \
    "$cycles" "$work/cycles.txt" --ref "$work/cycles_ref.txt" --ring "$tap_cols" --level 0.9 --delay 30e-9 \
    --state 'v(s2),v(s1),v(s0)'
refuse cycles_missing_column "cycles.txt: no column 'v\(s3\)'" \
    "${sampled[@]}" --state 'v(s3),v(s1),v(s0)'
refuse cycles_garbled_row "wave_garbled.txt: line 4: not a number: '9.2000x000e-01'" \
    "$cycles" "$cases/wave_garbled.txt" --ref "$work/cycles_ref.txt" --ring 'lo,lo,lo' --state 'lo,lo,lo' \
    --level 0.9 --delay 10e-9
refuse cycles_bad_target "cycles: --target must be up or down, not 'sideways'" \
    "${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$fine_cols" --target sideways --preset 500
"${sampled[@]}" --state 'v(s2),v(s1),v(s0)' --fine "$fine_cols" --preset 500 >/dev/null 2>&1
rc=$?
if [ $rc -eq 2 ]; then pass cycles_usage_exit; else fail cycles_usage_exit "exit $rc for a missing --target, expected 2"; fi

# isf: 16 kicks on h(x) = 0.02 + 0.06 sin(2 pi x) rad/fC (rms 0.0469, of which the linear
# interpolation of 16 samples keeps 0.0462), a kick of twice the charge at 0.9 of its
# linear step (5.3 % of the peak below the ISF where it lands) and a supply kick of 0.05 rad/fC
isf=$build/isf
kick_args() { echo "$work/$1.txt" --ref 'v(ref)' --kicked 'v(kicked)' --kicks "$work/$1.kicks" --out "$work/$1.isf"; }
check isf_kicks_plus "kicks:18:0 freq_hz:900e6:0.01% isf_rms_rad_per_fc:0.0462:1% isf_dc_rad_per_fc:0.02:3% isf_max_rad_per_fc:0.08:2% isf_min_rad_per_fc:-0.04:3% supply_rad_per_fc:0.05:0.1% linearity_error_pct:-5.32:0.3 tail_ratio:0.6905:0.01" \
    "$isf" kicks $(kick_args kicks_plus)
check isf_kicks_minus "kicks:18:0 isf_rms_rad_per_fc:0.0462:1% isf_dc_rad_per_fc:0.02:3% isf_max_rad_per_fc:0.08:2% isf_min_rad_per_fc:-0.04:3% supply_rad_per_fc:0.05:0.1% linearity_error_pct:0.35:0.3" \
    "$isf" kicks $(kick_args kicks_minus)
# the sine term's sign shows at a quarter cycle: +0.08 rad/fC one way, -0.04 the other
quarter() { awk '{ d = $1 - 0.25; if (d < 0) d = -d; if (NR == 1 || d < best) { best = d; v = $2 } } END { print v }' "$1"; }
if awk -v a="$(quarter "$work/kicks_plus.isf")" -v b="$(quarter "$work/kicks_minus.isf")" \
    'BEGIN { exit !(a > 7.5e13 && b < -3.5e13 && b > -4.5e13) }'; then
    pass isf_kicks_quarter
else
    fail isf_kicks_quarter "ISF near a quarter cycle is $(quarter "$work/kicks_plus.isf") and $(quarter "$work/kicks_minus.isf")"
fi
# an extra kick 2 ns after the fifth
awk 'NR == 5 { print; printf "%.12e 2e-15 0\n", $1 + 2e-9; next } { print }' "$work/kicks_plus.kicks" >"$work/crowded.kicks"
refuse isf_kicks_crowded "kick at .* is followed by less than 4 cycles" \
    "$isf" kicks "$work/kicks_plus.txt" --ref 'v(ref)' --kicked 'v(kicked)' --kicks "$work/crowded.kicks" --out "$work/x.isf"
refuse isf_kicks_missing "no_such.kicks: cannot open file" \
    "$isf" kicks "$work/kicks_plus.txt" --ref 'v(ref)' --kicked 'v(kicked)' --kicks "$work/no_such.kicks" --out "$work/x.isf"
refuse isf_kicks_garbled "isf_kicks_garbled.txt: line 2: not a number: 'x'" \
    "$isf" kicks "$work/kicks_plus.txt" --ref 'v(ref)' --kicked 'v(kicked)' --kicks "$cases/isf_kicks_garbled.txt" --out "$work/x.isf"
refuse isf_kicks_column "kicks_plus.txt: no column 'v\(other\)'" \
    "$isf" kicks "$work/kicks_plus.txt" --ref 'v(ref)' --kicked 'v(other)' --kicks "$work/kicks_plus.kicks" --out "$work/x.isf"

# isf sample: the last whole cycle of the reference at 8 phases
check isf_sample "period_s:1.11111e-9:0.01% swing_v:1.8:0.5% lag_1:0:0.001" \
    "$isf" sample "$work/kicks_plus.txt" --ref 'v(ref)' --cols 'v(ref)' --points 8 --lag 'v(ref)' --out "$work/sample.txt"
if awk 'NR == 3 { exit !($1 == 0.25 && $2 > 1.79 && $2 < 1.81) }' "$work/sample.txt"; then
    pass isf_sample_file
else
    fail isf_sample_file "the third point of sample.txt is not 1.8 V at phase 0.25"
fi

# isf noise on hand-made spectra: ISF 0.01 + 0.03 sin(2 pi x) rad/fC, df/dI 1 MHz/uA,
# a white source on n1, one between n1 and vring, a flicker source on n1 at a quarter cycle,
# a resistor on vring and the supply noise (expected values worked out by hand)
noise_args=(--isf "$cases/isf_table.txt" --gain 1e12 --supply "$cases/isf_supply_raw.txt" --fm 1e7 --fit-low 1e6)
check isf_noise "pn_10m_dbc:-124.917:0.01 ring_white_dbc:-125.162:0.01 ring_flicker_dbc:-138.974:0.01 supply_dbc:-143.010:0.01 pn_1m_dbc:-103.221:0.01 white_dbc_at_1mhz:-105.154:0.01 flicker_corner_hz:560607:0.1% gamma_rms:0.44992:0.1% gamma_dc:0.2:0.1%" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points.txt" --sense n1:0 --sense vring:supply --qmax 2e-14 \
    --out "$work/pn_parts.txt"
check isf_noise_swapped "pn_10m_dbc:-124.917:0.01 ring_white_dbc:-125.162:0.01 ring_flicker_dbc:-138.974:0.01" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points_swapped.txt" --sense vring:supply --sense n1:0
# the same sources a quarter cycle later on the ISF: n1 lags by 0.25
check isf_noise_lag "ring_flicker_dbc:-151.015:0.01" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points.txt" --sense n1:0.25 --sense vring:supply
if [ "$(wc -l <"$work/pn_parts.txt")" -eq 32 ] &&
    awk '$1 == "1.000000e+07" { found = 1; d = $5 + 124.917; exit !(d < 0.01 && d > -0.01) } END { exit !found }' "$work/pn_parts.txt"; then
    pass isf_noise_table
else
    fail isf_noise_table "pn_parts.txt lacks 31 offsets with the total at 10 MHz"
fi
refuse isf_noise_garbled "isf_noise_garbled_raw.txt: point 0: not a number" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points_garbled.txt" --sense n1:0 --sense vring:supply
refuse isf_noise_short "generator onoise.m.xb.id is missing at point 1" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points_short.txt" --sense n1:0 --sense vring:supply
refuse isf_noise_uneven "bias point 1 at phase 0.2 is not uniform" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points_uneven.txt" --sense n1:0 --sense vring:supply
refuse isf_noise_senses "names 2 rawfiles for 3 senses" \
    "$isf" noise "${noise_args[@]}" --points "$cases/isf_points.txt" --sense n1:0 --sense n2:0.5 --sense vring:supply
refuse isf_noise_complex "isf_supply_complex_raw.txt: complex data" \
    "$isf" noise --isf "$cases/isf_table.txt" --gain 1e12 --supply "$cases/isf_supply_complex_raw.txt" --fm 1e7 \
    --fit-low 1e6 --points "$cases/isf_points.txt" --sense n1:0 --sense vring:supply
refuse isf_noise_offset "the rawfiles hold no point at 2e\+07 Hz" \
    "$isf" noise --isf "$cases/isf_table.txt" --gain 1e12 --supply "$cases/isf_supply_raw.txt" --fm 2e7 \
    --fit-low 1e6 --points "$cases/isf_points.txt" --sense n1:0 --sense vring:supply
# dacsteps: the lower carry first, then last; a non-monotonic step inside a unit
dacsteps=$build/dacsteps
check dacsteps_low_first "fine_codes:12:0 fine_lsb_na:0.9090909:0.1% fine_range_ua:0.01:0.1% fine_step_min_na:-0.5:1e-6 fine_step_min_code:6:0 fine_step_max_na:2:1e-6 carries:2:0 carry_step_min_lsb:0.55:0.1% carry_step_min_code:4:0 carry_step_max_lsb:2.2:0.1%" \
    "$dacsteps" "$cases/dac_carry_low_first.txt" --codes 12 --unit 4
check dacsteps_low_last "fine_lsb_na:1.0454545:0.1% fine_step_min_na:0.5:1e-6 fine_step_min_code:8:0 carry_step_min_lsb:0.4782609:0.1% carry_step_min_code:8:0 carry_step_max_lsb:1.9130435:0.1%" \
    "$dacsteps" "$cases/dac_carry_low_last.txt" --codes 12 --unit 4
refuse dacsteps_count "dac_carry_low_first.txt: 12 codes, expected 16" \
    "$dacsteps" "$cases/dac_carry_low_first.txt" --codes 16 --unit 4
refuse dacsteps_flat "dac_flat.txt: current does not rise from code 0 to code 7" \
    "$dacsteps" "$cases/dac_flat.txt" --codes 8 --unit 4
refuse dacsteps_gap "dac_gap.txt: row 4 holds code 4, expected 3" \
    "$dacsteps" "$cases/dac_gap.txt" --codes 8 --unit 4
refuse dacsteps_garbled "wave_garbled.txt: line 1: 2 values, expected|not a number" \
    "$dacsteps" "$cases/wave_garbled.txt" --codes 8 --unit 4
refuse dacsteps_missing "no_such_file.txt" \
    "$dacsteps" "$cases/no_such_file.txt"

# dacbasis: units 40, 44, 40, 48 of a 4-code unit, shares 0.23, 0.48, 0.72 at unit 2 and a drift of
# 0.1 at unit 0; the worst check first, then last
dacbasis=$build/dacbasis
"$dacbasis" codes --codes 16 --unit 4 > "$work/dac_basis_codes.txt"
same_file dacbasis_codes_list "$work/dac_basis_codes.txt" "$(printf '0\n4\n8\n12\n9\n10\n11\n3\n15')"
check dacbasis_worst_first "basis_codes:9:0 check_codes:3:0 share_all:0.72:1e-9 share_drift:0.1:1e-8 basis_check_err_lsb:0.04744548:1e-7 basis_check_err_code:7:0" \
    "$dacbasis" table "$cases/dac_basis_worst_first.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt"
# predicted rows: 2 = 100 + 40 * (0.48 + 0.1 * 0.48 * 0.52), 6 = 140 + 44 * (0.48 + 0.05 * 0.48 * 0.52),
# 13 = 224 + 48 * (0.23 - 0.05 * 0.23 * 0.77) (nA)
if [ "$(wc -l <"$work/dac_basis_table.txt")" -eq 16 ] &&
    awk '{ v[$1] = $2 } END { exit !(v[2] > 120.1983e-9 && v[2] < 120.1985e-9 && v[6] > 161.6690e-9 && v[6] < 161.6692e-9 &&
        v[13] > 234.6149e-9 && v[13] < 234.6150e-9 && v[15] > 258.0761e-9 && v[15] < 258.0762e-9) }' "$work/dac_basis_table.txt"; then
    pass dacbasis_table_file
else
    fail dacbasis_table_file "$work/dac_basis_table.txt does not hold the predicted codes"
fi
check dacbasis_worst_last "check_codes:2:0 basis_check_err_lsb:-0.04744548:1e-7 basis_check_err_code:14:0" \
    "$dacbasis" table "$cases/dac_basis_worst_last.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt" --limit 0.05
if "$dacbasis" table "$cases/dac_basis_worst_last.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt" \
        --limit 0.04 >/dev/null 2>"$work/stderr"; then
    fail dacbasis_limit "exited 0 with a check error beyond --limit"
elif ! grep -q "prediction at code 14 is -0.0474455 LSB off, beyond the limit of 0.04" "$work/stderr"; then
    fail dacbasis_limit "message '$(cat "$work/stderr")'"
else
    pass dacbasis_limit
fi
refuse dacbasis_no_share "dac_basis_no_share.txt: no current at basis code 10" \
    "$dacbasis" table "$cases/dac_basis_no_share.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt"
refuse dacbasis_no_check "dac_basis_no_check.txt: no check code beside the basis" \
    "$dacbasis" table "$cases/dac_basis_no_check.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt"
refuse dacbasis_repeated "dac_basis_repeated.txt: row 13 repeats code 5" \
    "$dacbasis" table "$cases/dac_basis_repeated.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt"
refuse dacbasis_outside "dac_basis_worst_first.txt: row 3 holds code 8, outside 0 .. 7" \
    "$dacbasis" table "$cases/dac_basis_worst_first.txt" --codes 8 --unit 2 --out "$work/dac_basis_table.txt"
refuse dacbasis_garbled "wave_garbled.txt: line 1: 2 values, expected|not a number" \
    "$dacbasis" table "$cases/wave_garbled.txt" --codes 16 --unit 4 --out "$work/dac_basis_table.txt"
refuse dacbasis_missing "no_such_file.txt" \
    "$dacbasis" table "$cases/no_such_file.txt" --out "$work/dac_basis_table.txt"

# settle: rising and falling approach, an offset start, and a column that never settles
settle=$build/settle
check settle_rise "settle_s:6.2146e-6:0.2% settle_final:1:1e-6" \
    "$settle" "$cases/settle_rise.txt" --col 'v(x)' --target 1 --tol 0.002
check settle_rise_from "settle_s:5.2146e-6:0.3%" \
    "$settle" "$cases/settle_rise.txt" --col 'v(x)' --target 1 --tol 0.002 --from 1e-6
check settle_fall "settle_s:12.429e-6:0.2% settle_error_pct:0.0045:0.001" \
    "$settle" "$cases/settle_fall.txt" --col 'v(x)' --target 0.5 --tol 0.002
refuse settle_never "settle_slow.txt: v\(x\) ends at .*never settles in the data" \
    "$settle" "$cases/settle_slow.txt" --col 'v(x)' --target 1 --tol 0.002
refuse settle_wrong_target "settle_rise.txt: v\(x\) ends at .*never settles" \
    "$settle" "$cases/settle_rise.txt" --col 'v(x)' --target 2 --tol 0.002
refuse settle_missing_column "settle_rise.txt: no column 'v\(y\)'" \
    "$settle" "$cases/settle_rise.txt" --col 'v(y)' --target 1
refuse settle_garbled "wave_garbled.txt: line 4: not a number" \
    "$settle" "$cases/wave_garbled.txt" --col lo --target 1
# a rise that settles, then a step of +0.8 % from 25 to 28 us, the shape of a late turn-on, written
# here: the window to 20 us settles before it, the whole data only after it
awk 'BEGIN { print " time v(x)"
    for (k = 0; k <= 200; k++) { t = k * 2e-7; v = 1 - exp(-t / 1e-6); if (k >= 125 && k < 140) v += 0.008
        printf " %.10e %.10e\n", t, v } }' > "$work/settle_late.txt"
check settle_window "settle_s:6.2146e-6:0.2%" \
    "$settle" "$work/settle_late.txt" --col 'v(x)' --target 1 --tol 0.002 --to 20e-6
check settle_late_step "settle_s:27.95e-6:1e-9" \
    "$settle" "$work/settle_late.txt" --col 'v(x)' --target 1 --tol 0.002
check settle_worst "worst_error_pct:0.8:1e-6 worst_at_s:25e-6:1e-9" \
    "$settle" "$work/settle_late.txt" --col 'v(x)' --target 1 --worst-from 10e-6
check settle_worst_window "worst_error_pct:-4.53999e-3:1e-7 worst_at_s:10e-6:1e-12" \
    "$settle" "$work/settle_late.txt" --col 'v(x)' --target 1 --worst-from 10e-6 --to 20e-6
refuse settle_to_outside "settle_late.txt: --to 5e-05 s lies outside the data" \
    "$settle" "$work/settle_late.txt" --col 'v(x)' --target 1 --to 50e-6

# stepsettle: a step from 1 GHz to 1.1 GHz at 10 ns through 1.12, 1.09 and 1.104 GHz, read by the
# cycle and over two cycles, the step taken the wrong way, and files that must fail
stepsettle=$build/stepsettle
check stepsettle_cycle "step_hz:1e8:1 windows_after:11:0 overshoot_pct:20:0.001 settle_s:1.81029e-9:0.01%" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step 10e-9 --start 1e9 --final 1.1e9
check stepsettle_two_cycles "windows_after:11:0 overshoot_pct:4.796:0.001 settle_s:0.89286e-9:0.01%" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step 10e-9 --start 1e9 --final 1.1e9 --cycles 2
check stepsettle_wide_band "settle_s:0.89286e-9:0.01%" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step 10e-9 --start 1e9 --final 1.1e9 --tol 0.15
refuse stepsettle_swapped "stepsettle_up.txt: the last window lies outside 5 % of the step" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step 10e-9 --start 1.1e9 --final 1e9
refuse stepsettle_late "stepsettle_late.txt: the last window lies outside" \
    "$stepsettle" "$cases/stepsettle_late.txt" --step 10e-9 --start 1e9 --final 1.1e9
refuse stepsettle_no_edge_before "stepsettle_up.txt: no edge before the step" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step -1e-9 --start 1e9 --final 1.1e9
refuse stepsettle_garbled "stepsettle_garbled.txt: line 7: not a number" \
    "$stepsettle" "$cases/stepsettle_garbled.txt" --step 10e-9 --start 1e9 --final 1.1e9
refuse stepsettle_missing "no_such_file.txt" \
    "$stepsettle" "$cases/no_such_file.txt" --step 10e-9 --start 1e9 --final 1.1e9
refuse stepsettle_no_step "no step" \
    "$stepsettle" "$cases/stepsettle_up.txt" --step 10e-9 --start 1e9 --final 1e9

# stepcompare: every period after the write except those in which a code changes, the worst
# period last, updates on different cycles, an update on the write edge, and runs that must fail
stepcompare=$build/stepcompare
step_wave=$work/ratio_step.txt
step_args=(--lo 'v(lo)' --ref 'v(ref)' --update 'v(pupdate)' --fine 'v(pfine3),v(pfine2),v(pfine1),v(pfine0)'
    --level 0.9 --step-hz 10e6)
check stepcompare_periods "step_dev_pct:8:0.05 step_worst_cycle:4:0 step_periods:13:0 step_skipped_periods:3:0 step_update_dev_pct:5:0.05 step_updates:4:0 step_model_updates:4:0 step_unmatched_updates:0:0 step_final_code:12:0 step_final_mhz:929:0.001 model_final_code:10:0 model_final_mhz:929.2:0.001" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model.txt"
check stepcompare_worst_last "step_dev_pct:17:0.05 step_worst_cycle:15:0 step_update_dev_pct:5:0.05 model_final_mhz:930.7:0.001" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_worst_last.txt"
check stepcompare_shifted "step_dev_pct:10:0.05 step_worst_cycle:8:0 step_update_dev_pct:10:0.05 step_model_updates:4:0 step_unmatched_updates:2:0" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_shifted.txt"
check stepcompare_write_edge "step_dev_pct:6:0.05 step_worst_cycle:0:0 step_periods:15:0 step_skipped_periods:2:0 step_updates:5:0 step_unmatched_updates:0:0 step_final_code:12:0 model_final_code:5:0" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 20e-9 --model "$cases/step_model_write_edge.txt"
if "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model.txt" \
        --out "$work/step_compare.txt" > /dev/null 2>&1 &&
    [ "$(awk '!/^#/ && $9 == 0 { printf "%s ", $1 }' "$work/step_compare.txt")" = "2 3 11 " ]; then
    pass stepcompare_out
else
    fail stepcompare_out "the --out table does not leave out exactly cycles 2, 3 and 11"
fi
refuse stepcompare_short "step_model_short.txt: no row for cycle 16" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_short.txt"
refuse stepcompare_no_update "ratio_step.txt: no update after the write" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 420e-9 --model "$cases/step_model.txt"
refuse stepcompare_model_no_update "step_model_no_update.txt: no update after the write" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_no_update.txt"
refuse stepcompare_model_moving "ratio_step.txt: a code changes in every period after the write" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_moving.txt"
refuse stepcompare_model_empty "step_model_empty.txt: no row for cycle 0" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_empty.txt"
refuse stepcompare_model_garbled "step_model_garbled.txt: line 2: not a number|step_model_garbled.txt" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model_garbled.txt"
refuse stepcompare_model_missing "no_such_file.txt" \
    "$stepcompare" "$step_wave" "${step_args[@]}" --write-after 40e-9 --model "$cases/no_such_file.txt"
refuse stepcompare_no_column "ratio_step.txt: no column 'v\(pcoarse0\)'" \
    "$stepcompare" "$step_wave" --lo 'v(lo)' --ref 'v(ref)' --update 'v(pcoarse0)' --fine 'v(pfine0)' --level 0.9 \
    --step-hz 10e6 --write-after 40e-9 --model "$cases/step_model.txt"
refuse stepcompare_no_fine "fine" \
    "$stepcompare" "$step_wave" --lo 'v(lo)' --ref 'v(ref)' --update 'v(pupdate)' --level 0.9 --step-hz 10e6 \
    --write-after 40e-9 --model "$cases/step_model.txt"
refuse stepcompare_wave_garbled "wave_garbled.txt" \
    "$stepcompare" "$cases/wave_garbled.txt" "${step_args[@]}" --write-after 40e-9 --model "$cases/step_model.txt"


# dacresponse: a two-part fine step, and a band step whose bypass opens 15 us after it
dacresponse=$build/dacresponse
dac_args=(--col 'i(vring_sense)' --start 20e-9 --final 101e-6 --step 4 --run test)
check dacresponse_fine "step_na:1000:1e-6 settle_s:6.9315e-6:0.1% overshoot_pct:0:1e-9 wrong_way_pct:0:1e-9 remaining_end:0.0018316:0.1% tail_tau_s:10e-6:0.1%" \
    "$dacresponse" --fast "$work/dac_fast.txt" --slow "$work/dac_slow.txt" "${dac_args[@]}" --fit-from 10e-6 \
    --out "$work/dac_fine_table.txt"
if grep -qx '# tail_tau_ns = 10000' "$work/dac_fine_table.txt" && grep -qx '# step = 4' "$work/dac_fine_table.txt" &&
    awk '!/^#/ { if (NF != 2 || (rows++ && $1 <= last)) exit 1; last = $1 } END { exit !(rows > 500) }' "$work/dac_fine_table.txt"; then
    pass dacresponse_table
else
    fail dacresponse_table "keys or rows of dac_fine_table.txt"
fi
check dacresponse_bypass "settle_s:346.57e-9:0.2% bypass_open_s:15e-6:0.1% bypass_error_na:10:0.5% bypass_error_frac:-0.01:0.5% bypass_decay_s:8e-6:0.5% tail_tau_s:8e-6:0.1% remaining_at:0.0040762:0.1%" \
    "$dacresponse" --fast "$work/dac_bypass_fast.txt" --slow "$work/dac_bypass_slow.txt" "${dac_args[@]}" \
    --bypass 'v(xdac.tmr)' --level 0.9 --at 1.6e-6 --out "$work/dac_bypass_table.txt"
refuse dacresponse_sign "dac_bypass_slow.txt: the remaining fraction changes sign" \
    "$dacresponse" --fast "$work/dac_bypass_fast.txt" --slow "$work/dac_bypass_slow.txt" "${dac_args[@]}" \
    --fit-from 1e-6 --out "$work/dac_sign_table.txt"
refuse dacresponse_never "dac_slow.txt: i\(vring_sense\) ends .*never settles" \
    "$dacresponse" --fast "$work/dac_fast.txt" --slow "$work/dac_slow.txt" --col 'i(vring_sense)' --start 20e-9 \
    --final 100.5e-6 --step 4 --run test --fit-from 10e-6 --out "$work/dac_never_table.txt"


# sweepstats: one figure over a sweep's runs, with its counts
sweepstats=$build/sweepstats
sweep=$cases/sweep
check sweepstats_known "runs:6:0 judged_runs:6:0 unheld_runs:0:0 worst:300:0 worst_ratio:5520:0 worst_seed:102:0 p99:300:0 mean:89.4583333:1e-6 lock_runs:6:0 lock_unheld_runs:1:0 unended_runs:1:0 false_slips:3:0 over_limit_runs:1:0" \
    "$sweepstats" "$sweep/known" --figure lock_time_us --ratios 5504,5520 --seeds 101,102,103 --limit 80 \
    --by-ratio "$work/sweep_by_ratio.txt"
same_file sweepstats_by_ratio "$work/sweep_by_ratio.txt" "$(printf '%s\n' '# ratio runs unheld worst worst_seed p99 mean (lock_time_us)' \
    '5504 3 0 55.5 102 55.5 44.5' '5520 3 0 300 102 300 134.417')"
check sweepstats_rising "worst:80.25:0 worst_ratio:5888:0 worst_seed:201:0 mean:75.375:1e-9" \
    "$sweepstats" "$sweep/rising" --figure window_err_khz --ratios 5504,5888 --seeds 201
check sweepstats_falling "worst:80.25:0 worst_ratio:5504:0 worst_seed:201:0 mean:75.375:1e-9" \
    "$sweepstats" "$sweep/falling" --figure window_err_khz --ratios 5504,5888 --seeds 201
check sweepstats_equal "worst:75:0 worst_ratio:5504:0" \
    "$sweepstats" "$sweep/equal" --figure window_err_khz --ratios 5504,5888 --seeds 201
check sweepstats_unheld "runs:4:0 judged_runs:3:0 unheld_runs:1:0 worst:90:0 worst_ratio:5888:0 worst_seed:202:0 mean:75.1666667:1e-6" \
    "$sweepstats" "$sweep/unheld" --figure window_err_khz --ratios 5504,5888 --seeds 201,202

# 120 runs whose figure is the seed, a half more at 5888: the 99th percentile is the second largest
mkdir -p "$work/sweep_many"
for ratio in 5504 5888; do
    for seed in $(seq 1 60); do
        base=$work/sweep_many/r${ratio}_s$seed
        value=$(awk -v s="$seed" -v r="$ratio" 'BEGIN { print s + (r == 5888 ? 0.5 : 0) }')
        printf 'window_err_khz = %s\nwindow_ratio = %s\nwindow_seed = %s\n' "$value" "$ratio" "$seed" > "$base.out"
        : > "$base.err"
        echo 0 > "$base.rc"
    done
done
check sweepstats_percentile "runs:120:0 worst:60.5:0 worst_ratio:5888:0 worst_seed:60:0 p99:60:0 mean:30.75:1e-9 over_limit_runs:2:0" \
    "$sweepstats" "$work/sweep_many" --figure window_err_khz --ratios 5504,5888 --seeds "$(seq -s, 1 60)" --limit 59.9

refuse sweepstats_missing "r5888_s201.out: cannot read file" \
    "$sweepstats" "$sweep/missing" --figure window_err_khz --ratios 5504,5888 --seeds 201
refuse sweepstats_missing_seed "r5504_s202.rc: cannot read file" \
    "$sweepstats" "$sweep/rising" --figure window_err_khz --ratios 5504,5888 --seeds 201,202
refuse sweepstats_garbled "r5888_s201.out: line 4 does not parse: 'window_rms_khz = 3..1'" \
    "$sweepstats" "$sweep/garbled" --figure window_err_khz --ratios 5504,5888 --seeds 201
refuse sweepstats_no_figure "r5888_s201.out: no window_err_khz" \
    "$sweepstats" "$sweep/no_figure" --figure window_err_khz --ratios 5504,5888 --seeds 201
refuse sweepstats_crash "r5888_s201: exit 134: terminate called" \
    "$sweepstats" "$sweep/crash" --figure window_err_khz --ratios 5504,5888 --seeds 201
refuse sweepstats_wrong_seed "r5888_s201.out: printed ratio 5888 seed 202, not its own" \
    "$sweepstats" "$sweep/wrong_seed" --figure window_err_khz --ratios 5504,5888 --seeds 201
refuse sweepstats_bad_rc "r5504_s201.rc: not an exit code" \
    "$sweepstats" "$sweep/bad_rc" --figure window_err_khz --ratios 5504 --seeds 201
refuse sweepstats_other_figure "r5504_s201.out: no lock_time_us" \
    "$sweepstats" "$sweep/rising" --figure lock_time_us --ratios 5504,5888 --seeds 201

finish
