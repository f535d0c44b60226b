#!/usr/bin/env bash
# Ring and DAC over every band: tuning range, band overlap and fine step at one corner.
source "$(dirname "$0")/lib.sh"
yt_setup

TARGET_HZ=920e6

export -f calc yt_ring_point yt_includes yt_fixture yt_levels yt_spice yt_value fail
export ROOT TOOLS CELLS VDD SIGNOFF_HEADER SIGNOFF_NETLIST

yt_bias_current

# both fine ends of every band
for band in $(seq 0 63); do
    for fine in 0 1023; do
        echo "$band $fine"
    done
done | xargs -P "$JOBS" -n 2 bash -c 'yt_ring_point "$0" "$1"' > bands.txt
sort -n -k1,1 -k2,2 bands.txt -o bands.txt
[ "$(wc -l < bands.txt)" -eq 128 ] || fail "expected 128 band points, got $(wc -l < bands.txt)"

# DAC fine-code currents with vring held at the operating point of the band that holds the target
"$TOOLS/ringfit" find bands.txt --target $TARGET_HZ > target.txt
band=$(yt_value target.txt band)
vhold=$(awk -v b="$band" '$1 == b { sum += $4; n++ } END { printf "%.4f", sum / n }' bands.txt)
{
    echo "* fine-code sweep at band $band, vring held at $vhold V"
    yt_includes
    yt_fixture
    yt_levels "$band" 0
    echo "Vhold vring 0 $vhold"
    echo ".control"
    echo "echo -n > steps.txt"
    previous=0
    for code in $(seq 0 1023); do
        for i in $(seq 0 30); do
            now=$(( (code >> 5) > i )); was=$(( (previous >> 5) > i ))
            [ $code -eq 0 ] || [ $now != $was ] && echo "alter vtherm$i dc=$([ $now = 1 ] && echo "$VDD" || echo 0)"
        done
        for i in 0 1 2 3 4; do
            now=$(( (code >> i) & 1 )); was=$(( (previous >> i) & 1 ))
            [ $code -eq 0 ] || [ $now != $was ] && echo "alter vlsb$i dc=$([ $now = 1 ] && echo "$VDD" || echo 0)"
        done
        echo "op"
        echo "let idac = i(vhold)"
        echo "echo \"$code \$&idac\" >> steps.txt"
        previous=$code
    done
    echo ".endc"
    echo ".end"
} > fine_sweep.sp
yt_spice fine_sweep.sp
[ "$(wc -l < steps.txt)" -eq 1024 ] || fail "fine sweep wrote $(wc -l < steps.txt) codes, expected 1024"

"$TOOLS/ringfit" bands bands.txt --steps steps.txt
echo "ibias_ua = $(calc "$IBIAS * 1e6")"
echo "target_band = $band"
echo "vring_at_target_v = $vhold"
