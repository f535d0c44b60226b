#!/usr/bin/env bash
# Ring and DAC over every band: tuning range, band overlap and fine step at one corner.
source "$(dirname "$0")/lib.sh"
yt_setup

TARGET_HZ=920e6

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
    echo ".options klu"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $CELLS"
    cat <<'DECK'
Vdda_src vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Vddd_src vddd_src 0 {vdd}
Rddd vddd_src vddd 1
Vden den 0 {vdd}
Xen den 0 0 vddd vddd en sky130_fd_sc_hd__buf_1

* fine code as a swept voltage, decoded into logic levels for the kit drivers
Vcode code 0 0
DECK
    for i in 0 1 2 3 4 5; do
        echo "Vcoarse$i dcoarse$i 0 $([ $(( (band >> i) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
        echo "Xd_coarse$i dcoarse$i 0 0 vddd vddd coarse$i sky130_fd_sc_hd__buf_1"
    done
    for i in $(seq 0 30); do
        echo "Btherm$i dtherm$i 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - $i - 0.5)"
        echo "Xd_therm$i dtherm$i 0 0 vddd vddd therm$i sky130_fd_sc_hd__buf_1"
    done
    for i in 0 1 2 3 4; do
        echo "Blsb$i dlsb$i 0 V = {vdd} * u(floor(v(code) / $((1 << i)) + 1e-6) - 2 * floor(v(code) / $((2 << i)) + 1e-6) - 0.5)"
        echo "Xd_lsb$i dlsb$i 0 0 vddd vddd lsb$i sky130_fd_sc_hd__buf_1"
    done
    echo "Xbias vdda 0 en vbp yt_bias"
    echo -n "Xdac vdda 0 vbp en"
    for i in 0 1 2 3 4 5; do echo -n " coarse$i"; done
    for i in $(seq 0 30); do echo -n " therm$i"; done
    for i in 0 1 2 3 4; do echo -n " lsb$i"; done
    echo " vring yt_dac"
    echo "Vhold vring 0 $vhold"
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
echo "ibias_ua = $(calc "$IBIAS * 1e6")"
echo "target_band = $band"
echo "vring_at_target_v = $vhold"
