#!/usr/bin/env bash
# Bias and DAC at one corner, DC only: the plain cell's current, band 15 at mid-scale and full
# scale with vring held near each band's operating point, at every trim code of the bias
# (benches/bias_sweep.spice).
source "$(dirname "$0")/lib.sh"
yt_setup
start=$(date +%s.%N)

# the operating-point guesses at the trim in reset; the sweep then sets every trim code
PVT=4
yt_dac_guesses 16 "$(yt_vring_estimate 16)" sweep
{
    echo "* DAC scale at $SIGNOFF_CORNER"
    yt_dac_basis_head 0 1.16 "$(yt_dac_guess_params sweep)"
    echo ".include $ROOT/benches/bias_sweep.spice"
} > bias_sweep.sp
yt_spice bias_sweep.sp

cat bias_sweep.meas
echo "trim_step_pct_min = $(awk '$1 ~ /^plain_ua_trim/ { if (n++) { s = 100 * ($3 / p - 1); if (min == "" || s < min) min = s } p = $3 }
    END { printf "%.2f", min }' bias_sweep.meas)"
echo "trim_step_pct_max = $(awk '$1 ~ /^plain_ua_trim/ { if (n++) { s = 100 * ($3 / p - 1); if (s > max) max = s } p = $3 }
    END { printf "%.2f", max }' bias_sweep.meas)"
echo "seconds = $(calc "$(date +%s.%N) - $start")"
