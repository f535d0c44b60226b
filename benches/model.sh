#!/usr/bin/env bash
# Loop model at one corner: ring and DAC measured here, fitted, then lock time and window error.
source "$(dirname "$0")/lib.sh"
yt_setup

MODEL=$ROOT/build/model/yt_model
[ -x "$MODEL" ] || fail "$MODEL is not built; run make model first"

# Ring points spread from the bottom of band 0 to the top of band 31, so the fitted f(I) covers
# every current that a band end can draw without extrapolation.
for point in "0 0" "6 512" "12 512" "18 512" "25 512" "31 1023"; do
    echo "$point"
done | xargs -P "$JOBS" -n 2 bash -c 'yt_ring_point "$0" "$1"' | sort -n -k1,1 -k2,2 > ring_points.txt
[ "$(wc -l < ring_points.txt)" -eq 6 ] || fail "expected 6 ring points, got $(wc -l < ring_points.txt)"

# the ring's mean current at each point, from the DAC at the vring it settled to
awk '{ print $1, $2, $3 }' ring_points.txt > ring_dac_in.txt
yt_dac_currents ring_dac_in.txt ring_dac > ring_dac.out
paste ring_dac.out ring_points.txt | awk '$1 == $4 && $2 == $5 { print $1, $2, $6, $3, $7; next } { exit 1 }' \
    > ring_fit_points.txt || fail "DAC currents and ring points do not line up"

# DAC current at both fine ends of every band, with vring read off the ring points by code. A second
# pass with vring taken from the ring's vring against current moved no current by more than 0.06 %
# at tt, so one pass is kept.
for band in $(seq 0 31); do echo "$band 0"; echo "$band 1023"; done > band_ends.txt
awk 'BEGIN { n = 0 } NR == FNR { x[n] = $1 + $2 / 1023; v[n] = $3; n++; next }
    { p = $1 + $2 / 1023; k = 1; while (k < n - 1 && x[k] < p) k++
      printf "%d %d %.4f\n", $1, $2, v[k - 1] + (v[k] - v[k - 1]) * (p - x[k - 1]) / (x[k] - x[k - 1]) }' \
    ring_points.txt band_ends.txt > band_dac_in.txt
yt_dac_currents band_dac_in.txt band_dac > band_currents.txt

# Blocks whose benches do not feed the model yet take fixed values, printed with their source.
# The counter figures are those seen at the reference pin at tt and ss; ff has none, so it takes tt's.
case "$SIGNOFF_CORNER" in
    ss) lag_ps=97.8; count_delay=1.2; ripple_end=3.9 ;;
    ff) lag_ps=37.6; count_delay=0.8; ripple_end=2.9 ;;
    *) lag_ps=59.6; count_delay=0.8; ripple_end=2.9 ;;
esac
aperture_ps=134
start_delay_us=2
start_tau_us=0.5
pn_dbc=-100

echo "# sampler aperture $aperture_ps ps, the first cut's figure at tt (doc/notes/sampler-aperture.md), fixed at every corner"
echo "# sampler delay $lag_ps ps, the tracking lag at $SIGNOFF_CORNER from the cycles bench (doc/datasheet.md)"
echo "# counter low bits $count_delay and upper bits $ripple_end sextants after the clocking edge (doc/notes/counter-ripple-window.md)"
echo "# start-up: fixed ${start_delay_us} us from bias_en to DAC current, then ${start_tau_us} us time constant; no start-up bench yet"
echo "# phase noise: fixed $pn_dbc dBc/Hz at 10 MHz (the design target), white FM only; no pn bench yet"

"$MODEL" fit ring_fit_points.txt band_currents.txt --out bands.txt > fit.meas
cat fit.meas

common=(--aperture-ps "$aperture_ps" --delay-ps "$lag_ps" --count-delay "$count_delay" --ripple-end "$ripple_end"
    --start-delay-us "$start_delay_us" --start-tau-us "$start_tau_us" --beta "$(yt_value fit.meas beta)")

# lock time from reset with the noise above, three ratios, four seeds each
"$MODEL" lock bands.txt "${common[@]}" --pn-dbc "$pn_dbc" --ratios 5504,5888,6144 --seeds 1,2,3,4 \
    --run-us 300 > lock.meas
cat lock.meas

# window error with the noise raised to the specification's limit where the fitted one is lower
window_dbc=$(calc "$pn_dbc > -85 ? $pn_dbc : -85")
"$MODEL" window bands.txt "${common[@]}" --pn-dbc "$window_dbc" --ratios 5504,5888,6144 --seeds 11,12 \
    --lock-us 1000 --window-us 50 > window.meas
cat window.meas
