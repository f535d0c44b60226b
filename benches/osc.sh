#!/usr/bin/env bash
# Drawn oscillator core alone at the top of its range, fed by the schematic bias and DAC at the
# trim that the sequencer chooses.
source "$(dirname "$0")/lib.sh"
YT_BLOCKS=$(pwd)/benches/osc_blocks.spice
yt_setup

# the trim that the sequencer chooses for 920 MHz at this corner
yt_choose_pvt 920e6
echo "pvt_code = $PVT"

# highest band, full fine code, counter off as in tracking
read -r band fine vring freq <<< "$(yt_ring_point 31 1023)"
echo "f_high_mhz = $(calc "$freq / 1e6")"
echo "vring_high_v = $vring"

# Lowest band at fine code 0, for information only: the fast process is where it runs fastest and
# nears the 800 MHz that the coarse range allows, so the other processes skip the run.
if [ "$SIGNOFF_PROCESS" = ff ]; then
    read -r band fine vring freq <<< "$(yt_ring_point 0 0)"
    echo "f_low_mhz = $(calc "$freq / 1e6")"
    echo "vring_low_v = $vring"
fi
