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
    yt_whole_ip_deck "acquisition cycles at band $BAND fine $FINE, ratio word $ratio" "$ratio" 1 "$BAND" "$FINE"
    cat <<DECK
.control
tran 5p 420n 0 20p
wrdata cycles.wave v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3)
+ v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)
+ v(state2) v(state1) v(state0) v(pfine9) v(pfine8) v(pfine7) v(pfine6) v(pfine5) v(pfine4) v(pfine3)
+ v(pfine2) v(pfine1) v(pfine0) v(lo)
.endc
.end
DECK
} > cycles.sp
yt_spice cycles.sp

# Sampling apertures: each sampler's transmission gate turns off from the moment refn starts to
# fall, which begins to turn off its NMOS, until refp has risen, which turns off its PMOS last, so
# the aperture runs from refn at 90 % falling to refp at 90 % rising. A tap edge inside it is caught
# mid-swing and may resolve either way, which the count allows as one sextant at that end. The
# hold nodes show how late each sampler follows its tap, and the tool takes that lag from them.
half=$(calc "$VDD / 2")
high=$(calc "0.9 * $VDD")
"$TOOLS/edges" cycles.wave --col "v(xana.xosc.refn)" --level "$high" --falling --from 140e-9 --to 390e-9 \
    --out instants.txt > instants.meas
"$TOOLS/edges" cycles.wave --col "v(xana.xosc.refp)" --level "$high" --from 140e-9 --to 395e-9 \
    --out aperture_ends.txt > aperture_ends.meas
"$TOOLS/cycles" cycles.wave --ref instants.txt --ref-end aperture_ends.txt --level "$half" --delay 10e-9 \
    --ring "v(xana.xosc.sample3),v(xana.xosc.sample2),v(xana.xosc.sample1)" \
    --state "v(state2),v(state1),v(state0)" \
    --hold "v(xana.xosc.hold3),v(xana.xosc.hold2),v(xana.xosc.hold1)" \
    --fine "v(pfine9),v(pfine8),v(pfine7),v(pfine6),v(pfine5),v(pfine4),v(pfine3),v(pfine2),v(pfine1),v(pfine0)" \
    --target up --preset "$FINE" --out cycles.txt
