#!/usr/bin/env bash
# Counter edge and ripple window: the whole IP at the codes for 920 MHz with the counter enabled,
# its count and the sampled ring state retimed on a fast ref whose edges walk through the
# counter's four-cycle pattern, so every sextant of it is sampled in one short run.
source "$(dirname "$0")/lib.sh"
yt_setup

yt_find_codes 920e6
echo "pvt_code = $PVT"
echo "band = $BAND"
echo "fine = $FINE"
echo "f_ring_mhz = $(calc "$FREQ / 1e6")"

# 4 1/15 ring cycles a ref period: the sampled position steps 24.4 sextants, 0.4 past a whole
# counter pattern, so 64 edges from 20 ns cover all 24 sextants of the pattern once
edges=64
period=$(awk -v f="$FREQ" 'BEGIN { printf "%.4e", (4 + 1 / 15) / f }')
stop=$(awk -v p="$period" -v n="$edges" 'BEGIN { printf "%.4e", 20e-9 + (n + 0.6) * p }')
echo "ref_period_ns = $(calc "$period * 1e9")"

{
    echo "* counter edge and ripple window at band $BAND fine $FINE"
    yt_includes
    yt_fixture
    yt_levels "$BAND" "$FINE" 1 1 1
    echo ".ic v(xana.xosc.n1)=0 v(vring)=$(yt_vring_estimate "$BAND")"
    echo ".param ref_period=$period stop_time=$stop"
    cat "$ROOT/benches/counter.cir"
} > counter.sp
yt_spice counter.sp

# Samples as the cycles bench takes them, with the count read at the same instants; the state
# and count flip-flops settle within about 1 ns, well inside the 4.4 ns period.
half=$(calc "$VDD / 2")
last=$(calc "$stop - $period")
yt_aperture_edges counter.wave 20e-9 "$last" "$last"
"$TOOLS/cycles" counter.wave --ref starts_refn.txt,starts_refp.txt --ref-end ends_refn.txt,ends_refp.txt \
    --level "$half" --delay 2e-9 \
    --ring "v(xana.xosc.sample3),v(xana.xosc.sample2),v(xana.xosc.sample1)" \
    --state "v(state2),v(state1),v(state0)" \
    --hold "v(xana.xosc.hold3),v(xana.xosc.hold2),v(xana.xosc.hold1)" \
    --count "v(count4),v(count3),v(count2),v(count1),v(count0)" --out counter.txt
