#!/usr/bin/env bash
# Bias and DAC alone with vring held at a band's operating point: the current into vring at every
# fine code from a basis of solved codes, its smallest and largest step, and the steps at the 31
# unit carries.
source "$(dirname "$0")/lib.sh"
yt_setup

# band and vring of the target's operating point at the process corner; both follow the ring
BAND=${YT_DAC_BAND:-16}
case $SIGNOFF_PROCESS in
    ss) VRING=${YT_DAC_VRING:-1.40} ;;
    ff) VRING=${YT_DAC_VRING:-1.22} ;;
    *)  VRING=${YT_DAC_VRING:-1.30} ;;
esac

# The trim moves every cell's gate alike through vbp, so the sweep runs at the trim in reset.
PVT=4
yt_dac_basis "$BAND" "$VRING" dac_codes
grep -v stepped_codes dac_codes.meas
"$TOOLS/dacsteps" dac_codes.txt --codes 1024 --unit 32
echo "band = $BAND"
echo "vring_hold_v = $VRING"
echo "pvt_code = $PVT"
# solved codes whose operating point needed gmin or source stepping
echo "dc_stepped_codes = $(yt_value dac_codes.meas stepped_codes)"
