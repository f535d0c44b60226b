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

GUESSES="vbp xbias.vbn xbias.ns xbias.st xdac.vdiv xdac.vgdiv xdac.holdout xdac.holdtail xdac.holdbn xdac.divbn xdac.divm xdac.tm16"

# deck head: models, cells, fixture, band, vring and the operating-point guesses
dac_deck() {
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/dac_sweep_fixture.spice"
    echo ".param vring=$VRING band=$BAND"
    echo ".param $1"
    echo ".options klu"
}

# operating point at mid-code, from guesses taken at tt
{
    echo "* operating point at fine code 512, band $BAND, vring $VRING V"
    dac_deck "guess_vbp=$(calc "$VDD - 1.08") guess_vbn=0.73 guess_ns=0.084 guess_st=0.02
+ guess_vdiv=$(calc "$VRING + 0.06") guess_vgdiv=$(calc "$VRING - 0.83") guess_holdout=$(calc "$VRING - 0.23")
+ guess_holdtail=$(calc "$VRING - 0.83") guess_holdbn=0.726 guess_divbn=0.5 guess_divm=$(calc "$VDD - 0.04")
+ guess_tm=$(calc "$VDD - 0.033")"
    echo ".control"
    echo "alter vcode dc=512"
    echo "op"
    echo "echo -n > dac_op.meas"
    for node in $GUESSES; do
        echo "echo \"$node = \$&v($node)\" >> dac_op.meas"
    done
    echo ".endc"
    echo ".end"
} > dac_op.sp
yt_spice dac_op.sp

guess() { yt_value dac_op.meas "$1"; }
{
    echo "* every fine code at band $BAND, vring held at $VRING V"
    dac_deck "guess_vbp=$(guess vbp) guess_vbn=$(guess xbias.vbn) guess_ns=$(guess xbias.ns) guess_st=$(guess xbias.st)
+ guess_vdiv=$(guess xdac.vdiv) guess_vgdiv=$(guess xdac.vgdiv) guess_holdout=$(guess xdac.holdout)
+ guess_holdtail=$(guess xdac.holdtail) guess_holdbn=$(guess xdac.holdbn) guess_divbn=$(guess xdac.divbn)
+ guess_divm=$(guess xdac.divm) guess_tm=$(guess xdac.tm16)"
    # Newton's default tolerance is 1e-3 of the branch current, about 100 nA of the 100 uA in vring,
    # and some mismatch samples stopped 7 nA off at some codes, so the sweep tightens it.
    echo ".options reltol=1e-5"
    cat <<'DECK'
.control
dc Vcode 0 1023 1
wrdata dac_codes.raw i(vhold)
rusage totiter
.endc
.end
DECK
} > dac_sweep.sp
yt_spice dac_sweep.sp
awk 'NR > 1 { printf "%d %s\n", $1 + 0.5, $2 }' dac_codes.raw > dac_codes.txt

"$TOOLS/dacsteps" dac_codes.txt --codes 1024 --unit 32
echo "band = $BAND"
echo "vring_hold_v = $VRING"
# codes whose operating point needed gmin or source stepping
echo "dc_stepped_codes = $(grep -c -E 'Starting (dynamic|true) gmin|Starting source stepping' dac_sweep.log || true)"
