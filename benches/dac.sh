#!/usr/bin/env bash
# Bias and DAC alone with vring held at a band's operating point: the current into vring at every
# fine code from a basis of solved codes, its smallest and largest step, and the steps at the 31
# unit carries.
source "$(dirname "$0")/lib.sh"
yt_setup

# band and vring of the target's operating point at the corner; both follow the ring
BAND=${YT_DAC_BAND:-16}
case $SIGNOFF_CORNER in
    ss) VRING=${YT_DAC_VRING:-1.40} ;;
    ff) VRING=${YT_DAC_VRING:-1.22} ;;
    *)  VRING=${YT_DAC_VRING:-1.30} ;;
esac

# Fine codes solved beside the basis, to check its table: both ends of the first and the last
# segments, the carry at unit 30, and codes inside the segments between
CHECK_CODES="1 15 16 300 463 700 847 991 1007 1008"
# The largest check error in scratch runs at tt, ss, ff and four mismatch samples at tt was
# 0.07 LSB (doc/notes/dac-basis-sweep.md), so 0.25 LSB leaves margin and still catches a
# misplaced share, about 1 LSB at code 15.
CHECK_LIMIT_LSB=0.25

yt_dac_basis "$BAND" "$VRING" dac_codes "$CHECK_CODES" $CHECK_LIMIT_LSB
grep -v stepped_codes dac_codes.meas
"$TOOLS/dacsteps" dac_codes.txt --codes 1024 --unit 32
echo "band = $BAND"
echo "vring_hold_v = $VRING"
# solved codes whose operating point needed gmin or source stepping
echo "dc_stepped_codes = $(yt_value dac_codes.meas stepped_codes)"
