#!/usr/bin/env bash
# Ten reference cycles of the whole IP on transistors in acquisition, started with the ring a
# little above 23 times the reference and the target 2 MHz above the ring: sampled state advance
# against the ring's own count, and the sign of the first DAC correction.
source "$(dirname "$0")/lib.sh"
yt_setup

# The ring starts 3.75 MHz above 23 times the reference, so its phase slides by about 0.56
# sextant a cycle and the samples meet every sextant and tap edges in flight within the ten
# cycles. Near an integer ratio every sample would meet the ring at one phase.
yt_choose_pvt 920e6
yt_find_codes 923.75e6

# The search's points start vring at yt_vring_estimate, which lies about 150 mV from the ring's
# operating point at the crossings of process and temperature, and there a point reads 0.3 to 0.9 %
# off. The preset is read again from a point started at the vring that the first one settled to,
# and the run starts there too, so the target lies 2 MHz above the ring that the run holds.
VRING=$(yt_ring_point "$BAND" "$FINE" | awk '{ print $3 }')
mkdir -p preset
cp .spiceinit preset/
read -r _ _ VRING FREQ <<< "$(cd preset && yt_ring_point "$BAND" "$FINE" "$VRING")"
echo "pvt_code = $PVT"
echo "band = $BAND"
echo "fine_preset = $FINE"
echo "vring_preset_v = $VRING"
echo "f_preset_mhz = $(calc "$FREQ / 1e6")"
echo "slide_sextants_per_cycle = $(calc "6 * ($FREQ / 40e6 - 23)")"

# target 2 MHz above the measured frequency, in ratio steps of 156.25 kHz
ratio=$(awk -v f="$FREQ" 'BEGIN { printf "%d", (f + 2e6) / 156250 + 0.5 }')
echo "ratio_word = $ratio"
echo "target_offset_khz = $(calc "($ratio * 156250 - $FREQ) / 1e3")"

{
    yt_whole_ip_deck "acquisition cycles at band $BAND fine $FINE, ratio word $ratio" "$ratio" 1 "$BAND" "$FINE" "$VRING"
    cat <<DECK
.control
save v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3)
+ v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)
+ v(state2) v(state1) v(state0) v(pfine9) v(pfine8) v(pfine7) v(pfine6) v(pfine5) v(pfine4) v(pfine3)
+ v(pfine2) v(pfine1) v(pfine0) v(lo)
tran 5p 345n 0 20p
wrdata cycles.wave v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3)
+ v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)
+ v(state2) v(state1) v(state0) v(pfine9) v(pfine8) v(pfine7) v(pfine6) v(pfine5) v(pfine4) v(pfine3)
+ v(pfine2) v(pfine1) v(pfine0) v(lo)
.endc
.end
DECK
} > cycles.sp
yt_spice cycles.sp

# A tap edge inside a sampler's aperture is caught mid-swing and may resolve either way, which the
# count allows as one sextant at that end. The hold nodes show how late each sampler follows its
# tap, and the tool takes that lag from them.
half=$(calc "$VDD / 2")
yt_aperture_edges cycles.wave 65e-9 315e-9 320e-9
"$TOOLS/cycles" cycles.wave --ref starts_refn.txt,starts_refp.txt --ref-end ends_refn.txt,ends_refp.txt \
    --level "$half" --delay 10e-9 \
    --ring "v(xana.xosc.sample3),v(xana.xosc.sample2),v(xana.xosc.sample1)" \
    --state "v(state2),v(state1),v(state0)" \
    --hold "v(xana.xosc.hold3),v(xana.xosc.hold2),v(xana.xosc.hold1)" \
    --fine "v(pfine9),v(pfine8),v(pfine7),v(pfine6),v(pfine5),v(pfine4),v(pfine3),v(pfine2),v(pfine1),v(pfine0)" \
    --target up --preset "$FINE" --out cycles.txt
