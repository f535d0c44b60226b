#!/usr/bin/env bash
# Loop model at one corner: ring, DAC, samplers and supplies measured here, fitted, then lock time,
# window error and supply steps.
source "$(dirname "$0")/lib.sh"
yt_setup

MODEL=$ROOT/build/model/yt_model
[ -x "$MODEL" ] || fail "$MODEL is not built; run make model first"

RUN_US=300

# Runs that need none of the others go beside them, each read where its figures are used: the
# phase noise from the start, and the sampler aperture, the supply points, the DAC step responses
# and the counter timing once the ring points give their codes and load.
phase_noise_run() {
    mkdir -p pn
    (cd "$ROOT" && SIGNOFF_DIR="$SIGNOFF_DIR/pn" benches/pn.sh) > pn.meas 2> pn.err
}
yt_background phase_noise_run
phase_noise=$!

# The trim that the sequencer chooses for 23.0 at this corner, at which every run below takes place,
# and band 15 at mid-scale at every trim up to one past it, which covers each trim that the
# sequencer's walk visits and extends the ring's fit to their currents.
yt_choose_pvt 920e6
echo "pvt_code = $PVT"
last=$(( PVT < 7 ? PVT + 1 : 7 ))

# Sampler aperture and tracking lag at this corner: one ref edge of the whole IP running near
# 920 MHz, with the samplers tracking their taps over the low half of the reference cycle before it
{
    echo "* sampler aperture and tracking lag at band 15 fine 512"
    yt_includes
    yt_fixture
    yt_levels 15 512
    vectors="v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3)"
    vectors+=" v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)"
    cat <<DECK
.ic v(xana.xosc.n1)=0 v(vring)=$(yt_vring_estimate 15)
.control
save $vectors
tran 5p 26n 0 20p
wrdata aperture.wave $vectors
.endc
.end
DECK
} > aperture.sp
yt_background yt_spice aperture.sp
aperture=$!

# Ring points spread from the bottom of band 0 to the top of band 31, so the fitted f(I) covers
# every current that a band end can draw without extrapolation, run side by side with the trims'
# points as "trim band fine".
spread_points=("0 0" "6 512" "12 512" "18 512" "25 512" "31 1023")
{
    seq 0 $last | awk '{ print $1, 15, 512 }'
    for point in "${spread_points[@]}"; do echo "$PVT $point"; done
} | xargs -P "$JOBS" -n 3 bash -c 'PVT=$0 yt_ring_point "$1" "$2" > /dev/null'
for trim in $(seq 0 $last); do
    echo "$trim $(PVT=$trim yt_ring_point 15 512 | awk '{ print $3, $4 }')"
done > pvt_walk.txt
for point in "${spread_points[@]}"; do echo "$point"; done | yt_ring_points > ring_points.txt
[ "$(wc -l < ring_points.txt)" -eq 6 ] || fail "expected 6 ring points, got $(wc -l < ring_points.txt)"

# DAC current at band 15 at mid-scale at every trim, with vring of the nearest trim's ring point
for trim in $(seq 0 7); do
    echo "15 512 $(awk -v k=$(( trim < last ? trim : last )) '$1 == k { print $2 }' pvt_walk.txt) $trim"
done > trim_dac_in.txt
yt_dac_points trim_dac_in.txt trim_dac > trim_currents.txt
[ "$(wc -l < trim_currents.txt)" -eq 8 ] || fail "trim_currents.txt holds $(wc -l < trim_currents.txt) trims, expected 8"

# the ring's mean current at each point, from the DAC at the vring it settled to, as the model's
# "band fine vring current freq"
yt_join_currents ring_fit < ring_points.txt | awk '{ print $1, $2, $4, $3, $5 }' > ring_fit_points.txt
# and band 15 at the other trims, where its current lies more than 1 % from every point already in
paste -d' ' pvt_walk.txt <(head -n $(( last + 1 )) trim_currents.txt) |
    awk 'NR == FNR { i[n++] = $4; print; next }
        { for (k = 0; k < n; k++) if ($6 > 0.99 * i[k] && $6 < 1.01 * i[k]) next
          print 15, 512, $2, $6, $3 }' ring_fit_points.txt - > ring_fit_all.txt

# Ring load for the start-up run, fitted to the ring points above as vring against DAC current
awk '{ print $3, $4 }' ring_fit_all.txt > ring_load.txt
ring_load=$(yt_ring_load_fit ring_load.txt)
echo "# run: ring points and their DAC currents at this corner, I = a (vring - vt)^b"
cat ring_load.txt.fit

# Ring frequency against each supply and with the counter on, at the bench's own ring point
# nearest 920 MHz at the chosen trim. Each supply moves by 5 % of its nominal value.
{
    cat ring_points.txt
    awk -v k="$PVT" '$1 == k { print 15, 512, $2, $3 }' pvt_walk.txt
} | awk -v t=920e6 'NR == 1 || (($4 - t) ^ 2 < best) { best = ($4 - t) ^ 2; row = $0 } END { print row }' > supply_point.txt
read -r supply_band supply_fine supply_vring supply_hz < supply_point.txt
supply_shift=$(calc "0.05 * $VDD")
supply_runs() {
    printf '%s\n' "YT_VDDA_SHIFT=$supply_shift" "YT_VDDB_SHIFT=$supply_shift" "YT_COUNT=1" |
        xargs -P "$JOBS" -I{} env {} bash -c 'yt_ring_point "$0" "$1" > /dev/null' "$supply_band" "$supply_fine"
}
yt_background supply_runs
supply=$!

# DAC step responses at the same code into the fitted ring load: a fine step of a few LSB and one
# of the ratio step's size, a band step and a trim step, in a folder of their own
yt_background yt_dac_response "$supply_band" "$supply_fine" "$ring_load"
dac_response=$!

# Counter timing at 920 MHz: the ring's current there, between the ring points either side, into
# the oscillator, counter and buffer alone (benches/counter_timing.spice)
awk '{ print $4, $3, $5 }' ring_fit_all.txt | yt_current_at 920e6 > counter_point.txt
read -r counter_current counter_vring counter_hz < counter_point.txt
yt_background yt_counter_timing "$counter_current" "$counter_vring" "$counter_hz"
counter=$!

# Start-up of bias and DAC from discharged nodes into that load, after a fast and a slow supply
# ramp and a CONTROL write. A bias that does not settle in every start stops the bench here with the
# run length as lock time. The model's DAC current follows the measured current of the start with the largest
# error after SETTLE_CYCLES (startup_wave.txt), so a late step in it reaches the lock time and
# window rows.
PVT=4 "$ROOT/benches/startup.sh" "$ring_load" > startup.meas 2> startup.err || true
cat startup.meas
if ! grep -q "^startup_bias_us = [0-9]" startup.meas || [ ! -s startup_wave.txt ]; then
    echo "# start-up: the bias did not settle in every start of the start-up run, so the loop never locks ($(head -n 1 startup.err))"
    echo "lock_time_us = $RUN_US"
    echo "lock_sweep_time_us = $RUN_US"
    exit 0
fi
if [ -s startup.err ]; then echo "# start-up: $(head -n 1 startup.err)"; fi

# DAC current at both fine ends of every band, with vring read off the ring points by code. A second
# pass with vring taken from the ring's vring against current moved no current by more than 0.06 %
# at tt, so one pass is kept.
for band in $(seq 0 31); do echo "$band 0"; echo "$band 1023"; done > band_ends.txt
awk 'BEGIN { n = 0 } NR == FNR { x[n] = $1 + $2 / 1023; v[n] = $3; n++; next }
    { p = $1 + $2 / 1023; k = 1; while (k < n - 1 && x[k] < p) k++
      printf "%d %d %.4f\n", $1, $2, v[k - 1] + (v[k] - v[k - 1]) * (p - x[k - 1]) / (x[k] - x[k - 1]) }' \
    ring_points.txt band_ends.txt > band_dac_in.txt
yt_dac_points band_dac_in.txt band_dac > band_currents.txt

yt_wait $aperture || fail "the aperture run failed; see aperture.log"
aperture_ps=$(yt_aperture_ps aperture.wave)
hold_lag_ps=$(yt_hold_lag_ps aperture.wave)
echo "# run: aperture, whole IP on transistors at band 15 fine 512, one ref edge"
echo "aperture_ps = $aperture_ps"
echo "hold_lag_ps = $hold_lag_ps"
echo "hold_lag_pairs = $(yt_value aperture_lag.meas tracking_lag_pairs)"

yt_wait $supply || fail "a supply or counter-on ring point failed"
vdda_ppm=$(yt_ring_shift_ppm "$supply_band" "$supply_fine" YT_VDDA_SHIFT="$supply_shift")
vddb_ppm=$(yt_ring_shift_ppm "$supply_band" "$supply_fine" YT_VDDB_SHIFT="$supply_shift")
count_shift_ppm=$(yt_ring_shift_ppm "$supply_band" "$supply_fine" YT_COUNT=1)
vdda_ppm_per_mv=$(calc "$vdda_ppm / ($supply_shift * 1e3)")
vddb_ppm_per_mv=$(calc "$vddb_ppm / ($supply_shift * 1e3)")
echo "# run: ring points at band $supply_band fine $supply_fine, trim $PVT, $(calc "$supply_hz / 1e6") MHz, with vdda or vddb $(calc "$supply_shift * 1e3") mV high or the counter on"
echo "vdda_ppm_per_mv = $vdda_ppm_per_mv"
echo "vddb_ppm_per_mv = $vddb_ppm_per_mv"
echo "vdda_push_mhz = $(calc "$vdda_ppm * $supply_hz / 1e12")"
echo "vddb_push_mhz = $(calc "$vddb_ppm * $supply_hz / 1e12")"
echo "count_shift_ppm = $count_shift_ppm"

yt_wait $dac_response || fail "the DAC response runs failed"
cat dac_response.meas
yt_dac_tables

yt_wait $counter || fail "the counter timing run failed; see counter_timing"
yt_counter_options
echo "# run: counter timing, oscillator, counter and buffer fed $counter_current A, ring at $(calc "$(yt_value counter_timing.meas counter_ring_hz) / 1e6") MHz; sextants after entry into sampled sextant 0"
for figure in count_step count_step_low count_step_high count_step_misfits stale_reads ripple_end count_misreads \
              aperture_ps tracking_lag_ps count_errors; do
    echo "counter_$figure = $(yt_value counter_timing.meas $figure)"
done
echo "# loop model's counter: ${counter_options[*]}"

# Phase noise profile at this corner from the pn bench's estimate, run in the folder pn: the 1/f^2
# part at 10 MHz and the corner where the 1/f^3 part meets it. The pn bench's own run at this
# corner does the same, and whichever of the two starts first runs it for both (yt_bench_shared).
yt_wait $phase_noise || fail "the phase-noise run failed: $(tail -n 1 pn.err)"
pn_dbc=$(calc "$(yt_value pn.meas pn_white_dbc_1mhz_equiv) - 20")
flicker_hz=$(yt_value pn.meas pn_flicker_corner_hz)
echo "# run: phase noise, the pn bench's ISF and .noise estimate at this corner"
echo "pn_white_10m_dbc = $pn_dbc"
echo "pn_flicker_corner_hz = $flicker_hz"

# A table for every trim: the band-end currents of the chosen trim scaled by band 15's DC current
# at that trim, since the trim moves every cell's gate alike through vbp, through the ring's f(I)
# with the other trims' points.
for trim in $(seq 0 7); do
    awk -v s="$(awk -v k=$((trim + 1)) -v p=$((PVT + 1)) 'NR == k { a = $3 } NR == p { b = $3 } END { print a / b }' trim_currents.txt)" \
        '{ print $1, $2, $3 * s }' band_currents.txt > band_currents_$trim.txt
    "$MODEL" fit ring_fit_all.txt band_currents_$trim.txt --out bands_$trim.txt > fit_$trim.meas
    awk -v k=$trim '!/^#/ { print k, $0 }' bands_$trim.txt
done > bands.txt
cp fit_$PVT.meas fit.meas
cat fit.meas
echo "# band 15 at fine 512 by trim (trim, frequency in MHz, DAC current in uA): $(paste -d' ' pvt_walk.txt <(head -n $(( last + 1 )) trim_currents.txt) |
    awk '{ printf "%s%d %.1f %.2f", (NR > 1 ? ", " : ""), $1, $3 / 1e6, $6 * 1e6 }')"

echo "# start-up: DAC current as startup_wave.txt from bias_en (start-up run)"
common=(--aperture-ps "$aperture_ps" --delay-ps "$hold_lag_ps" "${counter_options[@]}"
    --start-wave startup_wave.txt --beta "$(yt_value fit.meas beta)"
    --vdda-ppm-mv "$vdda_ppm_per_mv" --vddb-ppm-mv "$vddb_ppm_per_mv" --count-shift-ppm "$count_shift_ppm"
    "${dac_tables[@]}")

# the fitted options and noise for the long sweeps, which rerun the model on this folder's tables
{
    printf '%s\n' "${common[@]}"
    printf '%s\n' --pn-dbc "$pn_dbc" --flicker-corner "$flicker_hz"
} > model_options.txt

# lock time from reset with the noise above, three ratios, four seeds each
"$MODEL" lock bands.txt "${common[@]}" --pn-dbc "$pn_dbc" --flicker-corner "$flicker_hz" --ratios 5504,5888,6144 --seeds 1,2,3,4 \
    --run-us "$RUN_US" > lock.meas
cat lock.meas

# The same lock time over seeds 1 to 60 at each ratio, 180 runs, so that a rare late run shows at
# every corner; its figures take the prefix lock_sweep_.
"$MODEL" lock bands.txt "${common[@]}" --pn-dbc "$pn_dbc" --flicker-corner "$flicker_hz" --ratios 5504,5888,6144 \
    --seeds "$(seq -s, 1 60)" --run-us "$RUN_US" > lock_sweep.meas
echo "# lock sweep: seeds 1 to 60 at each ratio, the runs that hold no lock and the three latest locks"
grep '^# run.*no lock' lock_sweep.meas || true
{ grep '^# run.*: lock ' lock_sweep.meas || true; } | sort -t' ' -k8,8g | tail -n 3
sed -n 's/^lock_\(time_us\|ratio\|seed\|runs\|unheld_runs\|err_rms_khz\|err_worst_khz\) = /lock_sweep_\1 = /p' lock_sweep.meas

# A window or a supply step is judged only from a lock flag, so when no run above holds a lock the
# bench ends here, and the rows on window error and supply steps get no figure, which fails them.
if [ "$(yt_value lock.meas lock_unheld_runs)" = "$(yt_value lock.meas lock_runs)" ]; then
    echo "# window and supply runs not run: no run of the four-seed lock runs holds a lock within $RUN_US us"
    exit 0
fi

# window error with the noise raised to the specification's limit where the fitted one is lower
# The 1/f^2 part is lifted to the limit and the fitted 1/f^3 part kept at its own level, so the
# corner moves down by the same factor.
window_dbc=$(calc "$pn_dbc > -85 ? $pn_dbc : -85")
window_flicker_hz=$(calc "$flicker_hz * 10^(($pn_dbc - ($window_dbc)) / 10)")
echo "# window runs: 1/f^2 part $window_dbc dBc/Hz at 10 MHz, flicker corner $window_flicker_hz Hz"
"$MODEL" window bands.txt "${common[@]}" --pn-dbc "$window_dbc" --flicker-corner "$window_flicker_hz" --ratios 5504,5888,6144 --seeds 11,12 \
    --lock-us 1000 --window-us 50 > window.meas
cat window.meas

# Supply steps and ramps of 5 % while locked at the chosen trim, with the noise fitted at this corner
supply_mv=$(calc "50 * $VDD")
echo "# supply runs: each supply stepped by $supply_mv mV in 1 us and held 100 us, then ramped across $supply_mv mV"
"$MODEL" supply bands.txt "${common[@]}" --pn-dbc "$pn_dbc" --flicker-corner "$flicker_hz" --pvt-ref "$PVT" --ratios 5888 --seeds 21,22 \
    --step-mv "$supply_mv" --rise-us 1 --hold-us 100 --range-mv "$supply_mv" > supply.meas
cat supply.meas
