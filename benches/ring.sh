#!/usr/bin/env bash
# Ring and DAC over every band: tuning range, band overlap and fine step at one corner.
source "$(dirname "$0")/lib.sh"
yt_setup

TARGET_HZ=920e6

# both fine ends of every band
for band in $(seq 0 31); do
    for fine in 0 1023; do
        echo "$band $fine"
    done
done | xargs -P "$JOBS" -n 2 bash -c 'yt_ring_point "$0" "$1"' > ring_points.txt
sort -n -k1,1 -k2,2 ring_points.txt -o ring_points.txt
[ "$(wc -l < ring_points.txt)" -eq 64 ] || fail "expected 64 band points, got $(wc -l < ring_points.txt)"

# the ring's mean current at each point, from the DAC at the vring it settled to
awk '{ print $1, $2, $3 }' ring_points.txt > dac_points_in.txt
yt_dac_currents dac_points_in.txt > dac_points.out
paste dac_points.out ring_points.txt | awk '$1 == $4 && $2 == $5 { print $1, $2, $3, $6, $7; next }
    { exit 1 }' > bands.txt || fail "DAC currents and ring points do not line up"

# DAC fine-code currents with vring held at the operating point of the band that holds the target
"$TOOLS/ringfit" find bands.txt --target $TARGET_HZ > target.txt
band=$(yt_value target.txt band)
vhold=$(awk -v b="$band" '$1 == b { sum += $4; n++ } END { printf "%.4f", sum / n }' bands.txt)
{
    echo "* fine-code sweep at band $band, vring held at $vhold V"
    yt_dac_deck | sed "s/^Vhold vring 0 .*/Vhold vring 0 $vhold/"
    for i in 0 1 2 3 4; do echo "Vcoarse$i dcoarse$i 0 $(yt_level $(( (band >> i) & 1 )))"; done
    # fine code as a swept voltage, decoded into logic levels
    echo "Vcode code 0 0"
    for i in $(seq 0 30); do
        echo "Btherm$i dtherm$i 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - $i - 0.5)"
    done
    for i in 0 1 2 3 4; do
        echo "Blsb$i dlsb$i 0 V = {vdd} * u(floor(v(code) / $((1 << i)) + 1e-6) - 2 * floor(v(code) / $((2 << i)) + 1e-6) - 0.5)"
    done
    cat <<'DECK'
.control
dc Vcode 0 1023 1
wrdata steps.raw i(vhold)
.endc
.end
DECK
} > fine_sweep.sp
yt_spice fine_sweep.sp
awk 'NR > 1 { printf "%d %s\n", $1 + 0.5, $2 }' steps.raw > steps.txt
[ "$(wc -l < steps.txt)" -eq 1024 ] || fail "fine sweep wrote $(wc -l < steps.txt) codes, expected 1024"

"$TOOLS/ringfit" bands bands.txt --steps steps.txt
echo "target_band = $band"
echo "vring_at_target_v = $vhold"
