#!/usr/bin/env bash
# Start-up of bias and DAC on transistors from discharged nodes into the behavioural ring load.
# Two runs, the supply rising in 1 us and in 100 us, each with the sequencer's enables and then a
# CONTROL write that drops both enables for 5 us and raises them again in the sequencer's order.
# For each of the four starts it prints how long vbp and the ring current take to stay within 0.2 %
# of the operating point, and the ring current's largest error from SETTLE_CYCLES after en_dac to
# the next drop or the end of the run. The current of the start with the largest such error, as a
# share of the operating point against time from its en_bias, goes to startup_wave.txt for the model.
# The ring load is the first argument. Another bench may call this from its run folder, so it
# starts from the project root.
cd "$(dirname "$0")/.."
source benches/lib.sh
yt_setup
[ -x "$TOOLS/settle" ] || fail "$TOOLS/settle is not built; run make first"

# the sequencer's counted delays, from the logic's parameters, on the 40 MHz reference
rtl_cycles() {
    local n
    n=$(sed -n "s/^ *parameter int $1 *= *\([0-9][0-9]*\),.*/\1/p" "$ROOT/rtl/yt_logic.sv")
    [[ $n =~ ^[0-9]+$ ]] || fail "no $1 in rtl/yt_logic.sv"
    echo "$n"
}
REF_HZ=40e6
DAC_DELAY=$(calc "$(rtl_cycles BIAS_CYCLES) / $REF_HZ")
SETTLE=$(calc "$(rtl_cycles SETTLE_CYCLES) / $REF_HZ")

# supply ramps, en_bias 1 us after each; the CONTROL write 200 us after en_bias, past the 130 to
# 180 us where a divider bias left high once turned on, and 100 us of the second start after it
RAMPS=${YT_STARTUP_RAMPS:-1e-6 100e-6}
BIAS_AFTER_RAMP=1e-6
FIRST=200e-6
OFF=5e-6
AGAIN=100e-6
# trim 4, and a code near 920 MHz whose binary bits are set, so that the next unit feeds the divider
# and three of its shares go to vring
BAND=${YT_STARTUP_BAND:-14}
FINE=${YT_STARTUP_FINE:-547}
PVT=${PVT:-4}

# Ring load from the caller's own ring points (lib.sh yt_ring_load_fit), and the ring's vring
# capacitor from the netlist
RING=${1:-}
[[ $RING =~ ^ring_a=[^\ ]+\ ring_vt=[^\ ]+\ ring_b=[^\ ]+$ ]] ||
    fail "no ring load given: pass \"ring_a=A ring_vt=V ring_b=B\" fitted at this corner as the first argument"
RING="$RING $(yt_vring_decap)"

# instants of one ramp's run: en_bias, en_dac, the CONTROL write's drop, en_bias and en_dac again
startup_times() {
    local t_bias t_off t_bias2
    t_bias=$(calc "$1 + $BIAS_AFTER_RAMP")
    t_off=$(calc "$t_bias + $FIRST")
    t_bias2=$(calc "$t_off + $OFF")
    echo "$t_bias $(calc "$t_bias + $DAC_DELAY") $t_off $t_bias2 $(calc "$t_bias2 + $DAC_DELAY")"
}

# deck head for one ramp: times of the ramp, the enables and the CONTROL write
startup_params() {
    local ramp=$1 start=$2 t_bias t_dac t_off t_bias2 t_dac2
    read -r t_bias t_dac t_off t_bias2 t_dac2 <<< "$(startup_times "$ramp")"
    echo ".param start=$start t_ramp=$ramp t_bias=$t_bias t_dac=$t_dac t_off=$t_off t_bias2=$t_bias2" \
        "t_dac2=$t_dac2 band=$BAND fine=$FINE pvt=$PVT $RING"
}

# settled values from the operating point with every enable on
{
    echo "* settled state at band $BAND fine $FINE"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/startup_fixture.spice"
    startup_params 1e-6 1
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
vbp_op=$(yt_value startup_op.meas vbp_settled_v)
ring_op=$(yt_value startup_op.meas ring_settled_a)
# A bias that has not started holds vbp within a threshold of vdda, and the operating point can
# land there too, so that state fails here rather than settle at once.
if [ "$(calc "$VDD - $vbp_op > 0.5")" != 1 ]; then
    echo "startup_bias_us = failed"
    echo "startup_dac_us = failed"
    fail "vbp is $vbp_op V at the operating point, within 0.5 V of vdda: the bias carries no current"
fi
echo "vbp_settled_v = $vbp_op"
echo "ring_settled_ua = $(calc "$ring_op * 1e6")"
echo "vring_settled_v = $(yt_value startup_op.meas vring_settled_v)"
echo "dac_delay_us = $(calc "$DAC_DELAY * 1e6")"
echo "settle_delay_us = $(calc "$SETTLE * 1e6")"

# one transient a ramp from discharged nodes, run side by side
declare -A ramp_of
names=()
for ramp in $RAMPS; do
    name=ramp_$(calc "$ramp * 1e6")us
    names+=("$name")
    ramp_of[$name]=$ramp
    t_dac2=$(startup_times "$ramp" | awk '{ print $5 }')
    {
        echo "* start-up at band $BAND fine $FINE, supply ramp $ramp s"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/benches/startup_fixture.spice"
        startup_params "$ramp" 0
        # Gear integration: with the trapezoidal rule the 50 ns steps rang from sample to sample
        # on vbp, vring and the ring current (0.3 uA of 115 uA) after the re-enable at ff
        echo ".options klu method=gear"
        echo ".control"
        echo "save v(vbp) i(vring_sense) v(vring)"
        echo "tran 10n $(calc "$t_dac2 + $AGAIN") 0 50n uic"
        echo "wrdata startup_$name.wave v(vbp) i(vring_sense) v(vring)"
        echo ".endc"
        echo ".end"
    } > "startup_$name.sp"
done
printf 'startup_%s.sp\n' "${names[@]}" | xargs -P "$JOBS" -n 1 bash -c 'yt_spice "$0"'

# Each start settles against the operating point in its own window: from en_bias (vbp) or en_dac
# (ring current) to the CONTROL write's drop, or to the end. A node outside 0.2 % at a window's
# end prints failed for that start, and the bench exits with 1 after printing every figure.
status=0
worst_pct=
worst_start=
: > startup_starts.txt
for name in "${names[@]}"; do
    read -r t_bias t_dac t_off t_bias2 t_dac2 <<< "$(startup_times "${ramp_of[$name]}")"
    wave=startup_$name.wave
    end=$(awk 'END { print $1 }' "$wave")
    for start in first again; do
        if [ $start = first ]; then
            from_bias=$t_bias from_dac=$t_dac to=$t_off
        else
            from_bias=$t_bias2 from_dac=$t_dac2 to=$end
        fi
        key=startup_${name}_$start
        bias_us=failed dac_us=failed total_us=failed
        if "$TOOLS/settle" "$wave" --col "v(vbp)" --target "$vbp_op" --tol 0.002 --from "$from_bias" --to "$to" \
                > "${key}_bias.meas" 2> "${key}_bias.err"; then
            bias_us=$(calc "$(yt_value "${key}_bias.meas" settle_s) * 1e6")
        else
            echo "error: $key: $(cat "${key}_bias.err")" >&2
            status=1
        fi
        if "$TOOLS/settle" "$wave" --col "i(vring_sense)" --target "$ring_op" --tol 0.002 --from "$from_dac" --to "$to" \
                > "${key}_dac.meas" 2> "${key}_dac.err"; then
            dac_s=$(yt_value "${key}_dac.meas" settle_s)
            dac_us=$(calc "$dac_s * 1e6")
            total_us=$(calc "($dac_s + $from_dac - $from_bias) * 1e6")
        else
            echo "error: $key: $(cat "${key}_dac.err")" >&2
            status=1
        fi
        "$TOOLS/settle" "$wave" --col "i(vring_sense)" --target "$ring_op" --worst-from "$(calc "$from_dac + $SETTLE")" \
            --to "$to" > "${key}_worst.meas"
        error_pct=$(yt_value "${key}_worst.meas" worst_error_pct)
        echo "${key}_bias_us = $bias_us"
        echo "${key}_dac_us = $dac_us"
        echo "${key}_total_us = $total_us"
        echo "${key}_error_pct = $error_pct"
        echo "${key}_error_at_us = $(calc "($(yt_value "${key}_worst.meas" worst_at_s) - $from_bias) * 1e6")"
        echo "$key $bias_us $dac_us $total_us" >> startup_starts.txt
        if [ -z "$worst_start" ] || [ "$(calc "($error_pct) ^ 2 > ($worst_pct) ^ 2")" = 1 ]; then
            worst_pct=$error_pct
            worst_start="$key $wave $from_bias $to"
        fi
    done
done

# The row's figure, and the current of that start for the model as "time_from_en_bias_s share".
# The longest of each settling time over the four starts stands under the start-up's own names,
# failed when any start failed.
echo "startup_error_pct = $(calc "sqrt(($worst_pct) ^ 2)")"
read -r key wave from_bias to <<< "$worst_start"
awk -v t0="$from_bias" -v t1="$to" -v i0="$ring_op" 'NR > 1 && $1 >= t0 && $1 <= t1 {
        printf "%.6e %.8f\n", $1 - t0, $3 / i0 }' "$wave" > startup_wave.txt
echo "# model start-up: the ring current of $key, $(wc -l < startup_wave.txt) samples from its en_bias"
for column in 2 3 4; do
    awk -v c=$column '$c == "failed" { bad = 1 } $c + 0 > m { m = $c + 0 } END { print bad ? "failed" : m }' \
        startup_starts.txt
done | paste -s -d' ' | {
    read -r bias_us dac_us total_us
    echo "startup_bias_us = $bias_us"
    echo "startup_dac_us = $dac_us"
    echo "startup_total_us = $total_us"
}
exit $status
