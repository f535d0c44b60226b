#!/usr/bin/env bash
# Ten reference cycles of the whole IP on transistors in acquisition, started at the codes for
# ratio 23.0 with the target 2 MHz above: sampled state advance against the ring's own count,
# and the sign of the first DAC correction.
source "$(dirname "$0")/lib.sh"
yt_setup

yt_find_codes 920e6
echo "band = $BAND"
echo "fine_preset = $FINE"
echo "f_preset_mhz = $(calc "$FREQ / 1e6")"

# target 2 MHz above the measured frequency, in ratio steps of 156.25 kHz
ratio=$(awk -v f="$FREQ" 'BEGIN { printf "%d", (f + 2e6) / 156250 + 0.5 }')
echo "ratio_word = $ratio"
echo "target_offset_khz = $(calc "($ratio * 156250 - $FREQ) / 1e3")"

{
    echo "* acquisition cycles at band $BAND fine $FINE, ratio word $ratio"
    yt_includes
    yt_fixture
    yt_logic_cosim "$ratio" 1 "$BAND" "$FINE"
    cat <<DECK
.ic v(xana.xosc.n1)=0 v(vring)=$(yt_vring_estimate "$BAND")
.control
tran 5p 420n 0 20p
wrdata cycles.wave v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3)
+ v(state2) v(state1) v(state0) v(pfine9) v(pfine8) v(pfine7) v(pfine6) v(pfine5) v(pfine4) v(pfine3)
+ v(pfine2) v(pfine1) v(pfine0) v(lo)
.endc
.end
DECK
} > cycles.sp
yt_spice cycles.sp

# Sampling apertures: the samplers' NMOS switches turn off on the falling edge of refn and their
# PMOS switches on the rising edge of refp. A tap edge between the two is caught mid-swing and may
# resolve either way, which the count allows for as one sextant at that end of the interval.
half=$(calc "$VDD / 2")
"$TOOLS/edges" cycles.wave --col "v(xana.xosc.refn)" --level "$half" --falling --from 140e-9 --to 390e-9 \
    --out instants.txt > instants.meas
"$TOOLS/edges" cycles.wave --col "v(xana.xosc.refp)" --level "$half" --from 140e-9 --to 395e-9 \
    --out aperture_ends.txt > aperture_ends.meas
"$TOOLS/cycles" cycles.wave --ref instants.txt --ref-end aperture_ends.txt --level "$half" --delay 10e-9 \
    --ring "v(xana.xosc.sample1),v(xana.xosc.sample2),v(xana.xosc.sample3)" \
    --state "v(state2),v(state1),v(state0)" \
    --fine "v(pfine9),v(pfine8),v(pfine7),v(pfine6),v(pfine5),v(pfine4),v(pfine3),v(pfine2),v(pfine1),v(pfine0)" \
    --target up --preset "$FINE" --out cycles.txt
