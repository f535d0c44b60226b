#!/usr/bin/env bash
# Start-up of bias and DAC on transistors from discharged nodes into the behavioural ring load:
# time for vbp and for the ring current to come within 0.2 % of their settled values.
# The ring load is the first argument. Another bench may call this from its run folder, so it
# starts from the project root.
cd "$(dirname "$0")/.."
source benches/lib.sh
yt_setup
[ -x "$TOOLS/settle" ] || fail "$TOOLS/settle is not built; run make first"

# supply edge and the sequencer's enables; codes as preset for the band search
T_RAMP=${YT_STARTUP_RAMP:-2e-6}
T_BIAS=${YT_STARTUP_BIAS:-3e-6}
DAC_DELAY=${YT_STARTUP_DAC_DELAY:-5e-6}
T_STOP=${YT_STARTUP_STOP:-60e-6}
BAND=${YT_STARTUP_BAND:-0}
FINE=${YT_STARTUP_FINE:-512}
T_DAC=$(calc "$T_BIAS + $DAC_DELAY")

# Ring load from the caller's own ring points (lib.sh yt_ring_load_fit), and the ring's vring
# capacitor from the netlist
RING=${1:-}
[[ $RING =~ ^ring_a=[^\ ]+\ ring_vt=[^\ ]+\ ring_b=[^\ ]+$ ]] ||
    fail "no ring load given: pass \"ring_a=A ring_vt=V ring_b=B\" fitted at this corner as the first argument"
RING="$RING $(yt_vring_decap)"

# settled values from the operating point with every enable on
{
    echo "* settled state at band $BAND fine $FINE"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/startup_fixture.spice"
    echo ".param start=1 t_ramp=$T_RAMP t_bias=$T_BIAS t_dac=$T_DAC band=$BAND fine=$FINE pvt=${PVT:?PVT is not set} $RING"
    cat <<'DECK'
.options klu
.control
op
echo "vbp_settled_v = $&v(vbp)" > startup_op.meas
echo "ring_settled_a = $&i(vring_sense)" >> startup_op.meas
echo "vring_settled_v = $&v(vring)" >> startup_op.meas
.endc
.end
DECK
} > startup_op.sp
yt_spice startup_op.sp
vbp_final=$(yt_value startup_op.meas vbp_settled_v)
ring_final=$(yt_value startup_op.meas ring_settled_a)
# A bias that has not started holds vbp within a threshold of vdda, and the operating point can
# land there too, so that state fails here rather than settle at once.
if [ "$(calc "$VDD - $vbp_final > 0.5")" != 1 ]; then
    echo "startup_bias_us = failed"
    echo "startup_dac_us = failed"
    fail "vbp is $vbp_final V at the operating point, within 0.5 V of vdda: the bias carries no current"
fi

# start-up transient from discharged nodes
{
    echo "* start-up at band $BAND fine $FINE"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/startup_fixture.spice"
    echo ".param start=0 t_ramp=$T_RAMP t_bias=$T_BIAS t_dac=$T_DAC band=$BAND fine=$FINE pvt=${PVT:?PVT is not set} $RING"
    echo ".options klu"
    echo ".control"
    echo "save v(vbp) i(vring_sense) v(vring)"
    echo "tran 10n $T_STOP 0 50n uic"
    echo "wrdata startup.wave v(vbp) i(vring_sense) v(vring)"
    echo ".endc"
    echo ".end"
} > startup.sp
yt_spice startup.sp

echo "vbp_settled_v = $vbp_final"
echo "ring_settled_ua = $(calc "$ring_final * 1e6")"
echo "vring_settled_v = $(yt_value startup_op.meas vring_settled_v)"
echo "dac_delay_us = $(calc "$DAC_DELAY * 1e6")"

# Each settles against its own value at the end of the transient, which must agree with the
# operating point within 1 %; a bias or DAC that never gets there prints failed and stops the bench.
status=0
settle_from() {
    local column=$1 index=$2 from=$3 name=$4 final
    final=$(awk -v c="$index" 'END { print $c }' startup.wave)
    if [ "$(calc "($final - $settled_op) ^ 2 <= (0.01 * $settled_op) ^ 2")" != 1 ]; then
        echo "error: $column ends at $final against $settled_op at the operating point" >&2
        echo "$name = failed"
        status=1
    elif "$TOOLS/settle" startup.wave --col "$column" --target "$final" --tol 0.002 --from "$from" > "$name.meas"; then
        echo "$name = $(calc "$(yt_value "$name.meas" settle_s) * 1e6")"
        echo "${name%_us}_end_vs_op_pct = $(calc "($final - $settled_op) / $settled_op * 100")"
    else
        echo "$name = failed"
        status=1
    fi
}
settled_op=$vbp_final
settle_from "v(vbp)" 2 "$T_BIAS" startup_bias_us
settled_op=$ring_final
settle_from "i(vring_sense)" 3 "$T_DAC" startup_dac_us
[ -f startup_dac_us.meas ] && [ $status = 0 ] &&
    echo "startup_total_us = $(calc "($(yt_value startup_dac_us.meas settle_s) + $T_DAC - $T_BIAS) * 1e6")"
exit $status
