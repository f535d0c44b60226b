#!/usr/bin/env bash
# Ring phase noise at 10 MHz offset, estimated from the impulse sensitivity and .noise.
source "$(dirname "$0")/lib.sh"
yt_setup
yt_bench_shared pn
[ -x "$TOOLS/isf" ] || fail "$TOOLS/isf is not built; run make first"

TARGET_HZ=920e6
OFFSET_HZ=1e7
FIT_LOW_HZ=1e6
NODE_KICKS=20
KICK_CHARGE=2e-15
KICK_WIDTH=20e-12
SLOT_CYCLES=6
BIAS_POINTS=24

# models, leaf cells and kit cells, without KLU for the .noise decks
pn_includes() {
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $CELLS"
}

# yt_spice, and a noise or operating point that ngspice gave up on voids the run
pn_spice() {
    yt_spice "$1"
    if grep -q -E "aborted|Too many iterations" "${1%.sp}.log"; then
        fail "ngspice gave up on an analysis in $1"
    fi
}

# One ring point in its own folder; prints "current vring freq".
pn_point() {
    local name=$1 current=$2 dac_cap=$3 dac_res=$4 vring_start=$5
    mkdir -p "$name"
    cp .spiceinit "$name/"
    (
        cd "$name"
        {
            echo "* ring point at $current A"
            echo ".options klu"
            pn_includes
            echo ".param ring_current=$current dac_cap=$dac_cap dac_res=$dac_res vring_start=$vring_start"
            cat "$ROOT/benches/pn_ring.spice" "$ROOT/benches/pn_point.spice"
        } > point.sp
        pn_spice point.sp
        "$TOOLS/edges" point.wave --col "v(xp.xosc.n1)" --level "$(calc "$(yt_value point.meas vring_v) / 2")" \
            --from 12e-9 > point.freq
        echo "$current $(yt_value point.meas vring_v) $(yt_value point.freq freq_hz)"
    )
}
export -f pn_point pn_includes pn_spice

# DAC and bias at a code, with vring held by the sources of pn_dac.spice
pn_dac_deck() {
    local band=$1 fine=$2 vring=$3 i
    echo "* DAC at band $band fine $fine, vring held at $vring V"
    yt_dac_deck | sed '/^\.options klu/d; /^Vhold vring 0/d'
    echo ".param vring_hold=$vring"
    cat "$ROOT/benches/pn_dac.spice"
    for i in 0 1 2 3 4; do echo "Vcoarse$i dcoarse$i 0 $(yt_level $(( (band >> i) & 1 )))"; done
    for i in $(seq 0 30); do echo "Vtherm$i dtherm$i 0 $(yt_level $(( (fine >> 5) > i )))"; done
    for i in 0 1 2 3 4; do echo "Vlsb$i dlsb$i 0 $(yt_level $(( (fine >> i) & 1 )))"; done
}

# ring points: two currents, moved until the target lies between or near them
current_a=80e-6
current_b=100e-6
for round in 1 2 3; do
    printf '%s\n' "a_$round $current_a" "b_$round $current_b" |
        xargs -P "$JOBS" -n 2 bash -c 'pn_point "$0" "$1" 1e-18 1e12 1.35' > points_$round.txt
    [ "$(wc -l < points_$round.txt)" -eq 2 ] || fail "ring points of round $round did not both finish"
    read -r ia va fa ib vb fb <<< "$(sort -g points_$round.txt | tr '\n' ' ')"
    [ "$(calc "$fb > $fa")" = 1 ] || fail "ring frequency does not rise with current: $fa Hz at $ia A, $fb Hz at $ib A"
    gain=$(calc "($fb - $fa) / ($ib - $ia)")
    current=$(calc "$ia + ($TARGET_HZ - $fa) / $gain")
    vring=$(calc "$va + ($vb - $va) * ($current - $ia) / ($ib - $ia)")
    if [ "$(calc "$current > 0.9 * $ia && $current < 1.1 * $ib")" = 1 ]; then
        break
    fi
    [ "$round" -lt 3 ] || fail "no pair of ring points brackets $TARGET_HZ Hz (last $fa and $fb Hz)"
    current_a=$(calc "0.9 * $current")
    current_b=$(calc "1.1 * $current")
done
echo "ring_current_ua = $(calc "$current * 1e6")"
echo "ring_gain_mhz_per_ua = $(calc "$gain / 1e12")"
echo "vring_v = $vring"

# The trim that the sequencer would choose, from band 15's DC current at mid-scale at every trim
# against the ring's current. The sequencer compares frequencies, and the ring's f(I) is monotonic,
# so currents give the same order.
{
    PVT=0 pn_dac_deck 15 512 "$vring"
    echo ".control"
    echo "echo -n > pvt_currents.txt"
    for trim in 0 1 2 3 4 5 6 7; do
        for bit in 0 1 2; do echo "alter vpvt$bit dc=$(yt_level $(( (trim >> bit) & 1 )))"; done
        echo "op"
        echo "echo \"$trim \$&i(vsense)\" >> pvt_currents.txt"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > pvt.sp
pn_spice pvt.sp
[ "$(wc -l < pvt_currents.txt)" -eq 8 ] || fail "pvt.sp wrote $(wc -l < pvt_currents.txt) trims, expected 8"
PVT=$(yt_nearest_trim pvt_currents.txt "$current")
export PVT
echo "pvt_code = $PVT"

# DAC code for that current, from its linear cell currents, then its noise and admittance
{
    pn_dac_deck 0 0 "$vring"
    cat <<DECK
.control
op
echo "base = \$&i(vsense)" > dac_model.txt
$(for i in 0 1 2 3 4; do echo "alter vcoarse$i dc=$VDD"; done)
op
echo "coarse_all = \$&i(vsense)" >> dac_model.txt
$(for i in 0 1 2 3 4; do echo "alter vcoarse$i dc=0"; done)
$(for i in $(seq 0 30); do echo "alter vtherm$i dc=$VDD"; done)
$(for i in 0 1 2 3 4; do echo "alter vlsb$i dc=$VDD"; done)
op
echo "fine_all = \$&i(vsense)" >> dac_model.txt
.endc
.end
DECK
} > dac_model.sp
pn_spice dac_model.sp
base=$(yt_value dac_model.txt base)
band_step=$(calc "($(yt_value dac_model.txt coarse_all) - $base) / 31")
fine_step=$(calc "($(yt_value dac_model.txt fine_all) - $base) / 1023")
band=$(awk -v i="$current" -v b="$base" -v s="$band_step" -v f="$fine_step" 'BEGIN {
    k = int((i - b - 512 * f) / s + 0.5); if (k < 0) k = 0; if (k > 31) k = 31; print k }')
fine=$(awk -v i="$current" -v b="$base" -v s="$band_step" -v f="$fine_step" -v k="$band" 'BEGIN {
    c = int((i - b - k * s) / f + 0.5); if (c < 0) c = 0; if (c > 1023) c = 1023; print c }')
{
    pn_dac_deck "$band" "$fine" "$vring"
    cat <<DECK
.control
set filetype=ascii
op
echo "dac_current = \$&i(vsense)" > dac.txt
alter vhold dc=$(calc "$vring + 0.05")
op
echo "dac_current_up = \$&i(vsense)" >> dac.txt
alter vhold dc=$vring
destroy all
noise v(dac_noise) iprobe dec 1 100k 100meg 1
setplot previous
write dac.raw
destroy all
alter lhold 1k
ac lin 1 100meg 100meg
let capacitance = imag(1 / v(vring)) / (2 * pi * 1e8)
echo "dac_cap = \$&capacitance" >> dac.txt
.endc
.end
DECK
} > dac.sp
pn_spice dac.sp
dac_current=$(yt_value dac.txt dac_current)
dac_cap=$(yt_value dac.txt dac_cap)
dac_drop=$(calc "$dac_current - $(yt_value dac.txt dac_current_up)")
[ "$(calc "$dac_cap > 0 && $dac_drop > 0")" = 1 ] || fail "the DAC output at vring is not a capacitance and a conductance"
dac_res=$(calc "0.05 / $dac_drop")
# The ring sees the DAC's output conductance to ground, so the ideal source carries what
# that conductance takes at vring as well.
source_current=$(calc "$current + $vring / $dac_res")
dac_error=$(calc "100 * ($dac_current / $current - 1)")
[ "$(calc "$dac_error < 5 && $dac_error > -5")" = 1 ] ||
    fail "the DAC gives $dac_current A at band $band fine $fine, $dac_error % off the ring's $current A"
echo "dac_band = $band"
echo "dac_fine = $fine"
echo "dac_error_pct = $dac_error"
echo "dac_cap_ff = $(calc "$dac_cap * 1e15")"
echo "dac_res_mohm = $(calc "$dac_res / 1e6")"

# Kick schedule: each slot is a little over whole cycles, so the kicks walk through the cycle.
# The kick of twice the charge is followed after whole cycles by one of the usual charge,
# which lands next to it, so that the ISF is sampled where the linearity is checked.
period=$(calc "1 / $TARGET_HZ")
slot=$(calc "($SLOT_CYCLES + 1 / $NODE_KICKS) * $period")
start=$(calc "8 * $period")
awk -v n="$NODE_KICKS" -v s="$start" -v slot="$slot" -v whole="$(calc "$SLOT_CYCLES * $period")" \
    -v q="$KICK_CHARGE" 'BEGIN {
    for (k = 0; k < n; k++) printf "%.6e %.6e 0\n", s + k * slot, q
    printf "%.6e %.6e 0\n", s + n * slot, 2 * q
    printf "%.6e %.6e 0\n", s + n * slot + whole, q
    printf "%.6e %.6e 1\n", s + (n + 1) * slot + whole, q
}' > kicks.txt
stop=$(calc "$start + ($NODE_KICKS + 2) * $slot + $SLOT_CYCLES * $period")
pn_pulses() {
    awk -v target="$1" -v w="$KICK_WIDTH" '$3 == target {
        printf " %.6e 0 %.6e %.6e %.6e 0", $1 - w / 2, $1, 2 * $2 / w, $1 + w / 2 }' kicks.txt
}
{
    echo "* charge kicks into ring node n1 and vring"
    echo ".options klu"
    pn_includes
    echo ".param ring_current=$source_current dac_cap=$dac_cap dac_res=$dac_res vring_start=$vring"
    cat "$ROOT/benches/pn_ring.spice" "$ROOT/benches/pn_isf.spice"
    echo "Ikick 0 xkick.xosc.n1 PWL(0 0$(pn_pulses 0))"
    echo "Isupply_kick 0 vkick_ring PWL(0 0$(pn_pulses 1))"
    echo ".control"
    echo "save v(xref.xosc.n1) v(xkick.xosc.n1)"
    echo "tran 5p $stop 0 20p"
    echo "wrdata isf.wave v(xref.xosc.n1) v(xkick.xosc.n1)"
    echo ".endc"
    echo ".end"
} > isf.sp

# the kick run beside the ring point at the target and its frozen noise points
pn_frozen_points() {
    pn_point target "$source_current" "$dac_cap" "$dac_res" "$vring" > target.txt
    "$TOOLS/isf" sample target/point.wave --ref "v(xp.xosc.n1)" --points "$BIAS_POINTS" \
        --cols "v(xp.xosc.n1),v(xp.xosc.n2),v(xp.xosc.n3),v(vring)" \
        --lag "v(xp.xosc.n2)" --lag "v(xp.xosc.n3)" --out bias_points.txt > bias.txt
    {
        echo "* ring frozen at $BIAS_POINTS points of its cycle"
        pn_includes
        echo ".param ring_current=$source_current dac_cap=$dac_cap dac_res=$dac_res vring_start=$vring"
        cat "$ROOT/benches/pn_ring.spice" "$ROOT/benches/pn_frozen.spice"
        echo ".control"
        echo "set filetype=ascii"
        echo "echo -n > node_cap.txt"
        local index=0 phase v1 v2 v3 vr sense
        while read -r phase v1 v2 v3 vr; do
            echo "alter vhold1 dc=$v1"
            echo "alter vhold2 dc=$v2"
            echo "alter vhold3 dc=$v3"
            echo "alter vhold_ring dc=$vr"
            for sense in 1 2 3 _ring; do
                echo "noise v(sense$sense) vhold1 dec 1 100k 100meg 1"
                echo "setplot previous"
                echo "write noise_${index}_$sense.raw"
                echo "destroy all"
            done
            echo "ac lin 1 1g 1g"
            echo "let node_cap = -imag(i(vsense1)) / (2 * pi * 1e9)"
            echo "echo \"\$&node_cap\" >> node_cap.txt"
            echo "destroy all"
            echo "$phase noise_${index}_1.raw noise_${index}_2.raw noise_${index}_3.raw noise_${index}__ring.raw" >> noise_points.txt
            index=$((index + 1))
        done < bias_points.txt
        echo ".endc"
        echo ".end"
    } > frozen.sp
    pn_spice frozen.sp
}
rm -f noise_points.txt
yt_background pn_frozen_points
frozen_job=$!
pn_spice isf.sp
yt_wait "$frozen_job" || fail "the frozen ring points failed"

# impulse sensitivity of n1, then the phase noise from it and the noise currents
"$TOOLS/isf" kicks isf.wave --ref "v(xref.xosc.n1)" --kicked "v(xkick.xosc.n1)" --kicks kicks.txt \
    --out isf.txt > kicks.out
cat kicks.out
[ "$(wc -l < node_cap.txt)" -eq "$BIAS_POINTS" ] || fail "node_cap.txt holds fewer than $BIAS_POINTS values"
node_cap=$(awk '{ sum += $1 } END { print sum / NR }' node_cap.txt)
qmax=$(calc "$node_cap * $(yt_value bias.txt swing_v)")
echo "f_target_point_mhz = $(calc "$(awk '{ print $3 }' target.txt) / 1e6")"
echo "node_cap_ff = $(calc "$node_cap * 1e15")"
echo "qmax_fc = $(calc "$qmax * 1e15")"
echo "supply_isf_model_rad_per_fc = $(calc "2 * 3.14159265358979 * $gain * 1e-15")"
"$TOOLS/isf" noise --isf isf.txt --points noise_points.txt --gain "$gain" --supply dac.raw \
    --sense "n1:0" --sense "n2:$(yt_value bias.txt lag_1)" --sense "n3:$(yt_value bias.txt lag_2)" \
    --sense "vring:supply" --fm "$OFFSET_HZ" --fit-low "$FIT_LOW_HZ" --qmax "$qmax" --out pn_parts.txt > pn.out
yt_value pn.out pn_10m_dbc > /dev/null
grep "^pn_" pn.out
echo "pn_ring_white_10m_dbc = $(yt_value pn.out ring_white_dbc)"
echo "pn_ring_flicker_10m_dbc = $(yt_value pn.out ring_flicker_dbc)"
echo "pn_supply_10m_dbc = $(yt_value pn.out supply_dbc)"
echo "pn_white_dbc_1mhz_equiv = $(yt_value pn.out white_dbc_at_1mhz)"
echo "pn_flicker_corner_hz = $(yt_value pn.out flicker_corner_hz)"
echo "gamma_rms = $(yt_value pn.out gamma_rms)"
echo "gamma_dc = $(yt_value pn.out gamma_dc)"
