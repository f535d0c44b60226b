#!/usr/bin/env bash
# Supply pushing at one corner: ring points with vdda and vddb moved, and the DC split of the vdda
# part between the bias and the DAC's cell groups (benches/pushing.spice).
source "$(dirname "$0")/lib.sh"
yt_setup

TARGET_HZ=920e6
SHIFT=${YT_PUSH_SHIFT:-0.09}
BAND=15
FINE=512

# the trim that the sequencer chooses, unless one is given
[ -n "${PVT:-}" ] || yt_choose_pvt $TARGET_HZ

# ring points
yt_ring_point $BAND $FINE > push_base.txt &
base_job=$!
YT_VDDA_SHIFT=$SHIFT yt_ring_point $BAND $FINE > push_vdda.txt &
vdda_job=$!
wait $base_job
wait $vdda_job
YT_VDDB_SHIFT=$SHIFT yt_ring_point $BAND $FINE > push_vddb.txt
read -r _ _ vring freq < push_base.txt
read -r _ _ vring_vdda freq_vdda < push_vdda.txt
read -r _ _ vring_vddb freq_vddb < push_vddb.txt

# DC currents of bias and DAC at the ring's vring
yt_dac_guesses $BAND "$vring" push
for code in 0:0 $BAND:0 0:$FINE 0:31 $BAND:$FINE; do
    name=push_b${code%:*}_f${code#*:}
    {
        echo "* supply pushing at band ${code%:*}, fine code ${code#*:}"
        yt_dac_basis_head "${code%:*}" "$vring" "$(yt_dac_guess_params push)"
        echo ".param vring_moved=$vring_vdda vdda_shift=$SHIFT fine=${code#*:}"
        echo ".include $ROOT/benches/pushing.spice"
        echo ".end"
    } > $name.sp
    rm -f pushing_code.txt
    yt_spice $name.sp
    [ "$(wc -l < pushing_code.txt)" -eq 5 ] || fail "$name.sp wrote $(wc -l < pushing_code.txt) lines, expected 5"
    mv pushing_code.txt $name.txt
done

# current at a code and mode, with vdda nominal (0) or moved
current() {
    awk -v m="$2" -v s="$3" '$1 == m && ($2 + 0 == 0) == (s == 0) { print $3; found = 1 } END { if (!found) exit 1 }' "push_b$1.txt" ||
        fail "no $2 current in push_b$1.txt"
}
# change of a code's current, or of a difference of two codes, in nA per mV
slope() {
    local mode=$1 plus=$2 minus=${3:-}
    if [ -n "$minus" ]; then
        calc "(($(current "$plus" "$mode" 1) - $(current "$minus" "$mode" 1)) - ($(current "$plus" "$mode" 0) - $(current "$minus" "$mode" 0))) * 1e9 / ($SHIFT * 1e3)"
    else
        calc "($(current "$plus" "$mode" 1) - $(current "$plus" "$mode" 0)) * 1e9 / ($SHIFT * 1e3)"
    fi
}

op=${BAND}_f$FINE
ring_vdda_ppm=$(calc "($freq_vdda / $freq - 1) * 1e6")
ring_vddb_ppm=$(calc "($freq_vddb / $freq - 1) * 1e6")
# the ring's own gain from the vdda pair, whose DAC currents differ by the moved row
gain_ppm_per_na=$(calc "$ring_vdda_ppm / (($(current "$op" moved 1) - $(current "$op" bias 0)) * 1e9)")
iref=$(awk '$1 == "bias" && $2 + 0 == 0 { print $4 }' push_b$op.txt)
iref_moved=$(awk '$1 == "bias" && $2 + 0 != 0 { print $4 }' push_b$op.txt)

total=$(slope bias $op)
held=$(slope held $op)
plain=$(slope held 0_f0)
coarse=$(slope held ${BAND}_f0 0_f0)
therm=$(slope held 0_f$FINE 0_f0)
binary=$(slope held 0_f31 0_f0)

echo "pvt_code = $PVT"
echo "shift_mv = $(calc "$SHIFT * 1e3")"
echo "# ring points at band $BAND fine $FINE"
echo "ring_mhz = $(calc "$freq / 1e6")"
echo "ring_vdda_mhz = $(calc "$freq_vdda / 1e6")"
echo "ring_vddb_mhz = $(calc "$freq_vddb / 1e6")"
echo "vring_v = $vring"
echo "vring_vdda_v = $vring_vdda"
echo "vring_vddb_v = $vring_vddb"
echo "vdda_ppm_per_mv = $(calc "$ring_vdda_ppm / ($SHIFT * 1e3)")"
echo "vddb_ppm_per_mv = $(calc "$ring_vddb_ppm / ($SHIFT * 1e3)")"
echo "ring_ppm_per_na = $gain_ppm_per_na"
echo "# DC currents with vring held at the ring's, nA per mV of vdda, and their ring shift"
echo "dac_ua = $(calc "$(current "$op" bias 0) * 1e6")"
echo "iref_ua = $(calc "$iref * 1e6")"
echo "iref_ppm_per_mv = $(calc "($iref_moved / $iref - 1) * 1e6 / ($SHIFT * 1e3)")"
echo "dac_na_per_mv = $total"
echo "dac_ppm_per_mv = $(calc "$total * $gain_ppm_per_na")"
echo "bias_na_per_mv = $(calc "$total - $held")"
echo "bias_ppm_per_mv = $(calc "($total - $held) * $gain_ppm_per_na")"
echo "cells_na_per_mv = $held"
echo "cells_ppm_per_mv = $(calc "$held * $gain_ppm_per_na")"
echo "plain_na_per_mv = $plain"
echo "plain_ppm_per_mv = $(calc "$plain * $gain_ppm_per_na")"
echo "coarse_na_per_mv = $coarse"
echo "coarse_ppm_per_mv = $(calc "$coarse * $gain_ppm_per_na")"
echo "therm_na_per_mv = $therm"
echo "therm_ppm_per_mv = $(calc "$therm * $gain_ppm_per_na")"
echo "binary_full_na_per_mv = $binary"
echo "binary_full_ppm_per_mv = $(calc "$binary * $gain_ppm_per_na")"
