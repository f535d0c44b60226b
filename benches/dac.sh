#!/usr/bin/env bash
# Bias and DAC alone with vring held at a band's operating point: the current into vring at every
# fine code, its smallest and largest step, and the steps at the 31 unit carries.
source "$(dirname "$0")/lib.sh"
yt_setup

# band and vring of the target's operating point at the corner; both follow the ring
BAND=${YT_DAC_BAND:-16}
case $SIGNOFF_CORNER in
    ss) VRING=${YT_DAC_VRING:-1.40} ;;
    ff) VRING=${YT_DAC_VRING:-1.22} ;;
    *)  VRING=${YT_DAC_VRING:-1.30} ;;
esac

{
    echo "* every fine code at band $BAND, vring held at $VRING V"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/dac_fixture.spice"
    echo ".param vring=$VRING band=$BAND"
    # Bypass reuses the devices whose terminals have not moved since the previous code, which is
    # most of them, and halves the sweep.
    cat <<'DECK'
.options klu bypass=1
.control
dc Vcode 0 1023 1
wrdata dac_codes.raw i(vhold)
.endc
.end
DECK
} > dac_sweep.sp
yt_spice dac_sweep.sp
awk 'NR > 1 { printf "%d %s\n", $1 + 0.5, $2 }' dac_codes.raw > dac_codes.txt

"$TOOLS/dacsteps" dac_codes.txt --codes 1024 --unit 32
echo "band = $BAND"
echo "vring_hold_v = $VRING"
# codes whose operating point needed gmin or source stepping after the sweep's own continuation
echo "dc_stepped_codes = $(grep -c -E 'Starting (dynamic|true) gmin|Starting source stepping' dac_sweep.log || true)"
