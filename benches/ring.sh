#!/usr/bin/env bash
# Ring and DAC over every band: tuning range, band overlap and fine step at one corner.
source "$(dirname "$0")/lib.sh"
yt_setup

TARGET_HZ=920e6
FIT_CODES="0:0 6:512 12:512 19:512 25:512 31:1023"
CHECK_CODES="9:512 22:512"

# the trim that the sequencer chooses for the target at this corner
yt_choose_pvt $TARGET_HZ

# ring transients over the current range, two of them left out of the fit
for code in $FIT_CODES $CHECK_CODES; do
    echo "${code%:*} ${code#*:}"
done | yt_ring_points > ring_points.txt
[ "$(wc -l < ring_points.txt)" -eq 8 ] || fail "expected 8 ring points, got $(wc -l < ring_points.txt)"
yt_join_currents ring < ring_points.txt > ring_table.txt

# f(I) and vring(I), checked at the points left out
for code in $FIT_CODES; do
    awk -v b="${code%:*}" -v f="${code#*:}" '$1 == b && $2 == f { print $3, $4, $5 }' ring_table.txt
done | sort -g > fit_table.txt
for code in $CHECK_CODES; do
    awk -v b="${code%:*}" -v f="${code#*:}" '$1 == b && $2 == f { print $3, $4, $5 }' ring_table.txt
done > check_table.txt
"$TOOLS/ringfit" fit fit_table.txt --out ring --check check_table.txt > fit.meas
# DAC currents at both fine ends of every band, vring held at the fitted vring(I): a first pass
# at the vring of the ring transients, interpolated over the codes, then one at the vring that
# the fit gives for the first pass's current.
# The argument lists "band fine vring" for the 64 band ends, band by band.
band_ends() {
    yt_dac_points band_ends_$1.in band_ends_$1 > band_currents_$1.txt
}
for band in $(seq 0 31); do echo "$band 0"; echo "$band 1023"; done |
    awk 'NR == FNR { index_of[n] = 1024 * $1 + $2; vring[n++] = $4; next }
        { k = 1024 * $1 + $2; for (j = 1; j < n - 1 && index_of[j] < k; j++);
          printf "%d %d %.5f\n", $1, $2, vring[j - 1] + (vring[j] - vring[j - 1]) * (k - index_of[j - 1]) / (index_of[j] - index_of[j - 1]) }' \
    ring_table.txt - > band_ends_1.in
band_ends 1
awk '{ print $1, $2 }' band_ends_1.in | diff -q - <(awk '{ print $1, $2 }' band_currents_1.txt) > /dev/null ||
    fail "band_currents_1.txt does not hold the 64 band ends in order"
"$TOOLS/ringfit" apply fit_table.txt --currents band_currents_1.txt --out bands_1.txt > /dev/null
awk '{ print $1, $2, $4 }' bands_1.txt > band_ends_2.in
band_ends 2
awk '{ print $1, $2 }' band_ends_2.in | diff -q - <(awk '{ print $1, $2 }' band_currents_2.txt) > /dev/null ||
    fail "band_currents_2.txt does not hold the 64 band ends in order"
"$TOOLS/ringfit" apply fit_table.txt --currents band_currents_2.txt --out bands.txt > /dev/null

# Every fine code at the target band, vring held at the fitted vring of the band's middle, which
# is within 10 mV of each code's own, from the DAC's basis codes and checked at ten more. When no
# band holds the target, the band nearest it stands in and target_held is 0, so the range, overlap
# and fine step still reach their rows; signoff drops every figure of a bench that exits non-zero.
"$TOOLS/ringfit" find bands.txt --target $TARGET_HZ --nearest > target.txt
band=$(yt_value target.txt band)
vhold=$(awk -v b="$band" '$1 == b { sum += $4; n++ } END { printf "%.5f", sum / n }' bands.txt)
yt_dac_basis "$band" "$vhold" steps

echo "# PVT trim walk at band 15 fine 512 (trim, frequency in MHz): $(awk '{ printf "%s%d %.1f", (NR > 1 ? ", " : ""), $1, $2 / 1e6 }' pvt_walk.txt)"
echo "pvt_code = $PVT"
echo "# ring transients at bands 0 to 31, DAC currents from DC operating points"
cat fit.meas
echo "# DC band ends and fine sweep through the fit"
"$TOOLS/ringfit" bands bands.txt --steps steps.txt
echo "target_band = $band"
echo "vring_target_band_v = $vhold"
echo "vring_top_v = $(awk '$1 == 31 && $2 == 1023 { print $4 }' bands.txt)"
echo "fine_sweep_gmin_codes = $(yt_value steps.meas stepped_codes)"
grep basis_check steps.meas
echo "band_end_gmin_points = $(cat band_ends_1_points.log band_ends_2_points.log | grep -c -E 'Starting (dynamic|true) gmin|Starting source stepping' || true)"
echo "target_held = $(yt_value target.txt target_held)"

# The sequencer's highest probe, against the counter's 1.28 GHz: band 15 at mid-scale at trim 2,
# where the walk starts, or at the first trim above it that runs fast, and the band search's
# strides of 4 from band 0 at the chosen trim up to the first band whose mid-scale runs fast. The
# bisection that follows probes below that band. A trim the bench did not run lies below one it did.
walk_max=$(awk -v t=$TARGET_HZ '$2 > t && (m == "" || $2 < m) { m = $2 } $1 == 7 { top = $2 } $1 == 2 { start = $2 }
    END { if (m == "") m = top; if (start > m) m = start; printf "%.6g", m }' pvt_walk.txt)
search_max=$(awk -v t=$TARGET_HZ '{ f[$1, $2] = $5 }
    END { for (b = 0; ; b = (b > 27 ? 31 : b + 4)) { m = (f[b, 0] + f[b, 1023]) / 2
              if (m > t || b == 31) { printf "%.6g", m; exit } } }' bands.txt)
echo "walk_probe_max_mhz = $(calc "$walk_max / 1e6")"
echo "search_probe_max_mhz = $(calc "$search_max / 1e6")"
echo "probe_max_mhz = $(calc "($walk_max > $search_max ? $walk_max : $search_max) / 1e6")"
