#!/usr/bin/env bash
# Analog power by block at one corner: the loop bench's tracking run at reference phase 0 (whole
# IP on transistors, ratio 23.0, counter off, started in lock at the found codes), with every
# block's supply pin current read through its own zero-volt source (benches/power_blocks.spice).
source "$(dirname "$0")/lib.sh"
yt_setup

RATIO=5888
TARGET_HZ=$(calc "$RATIO * 156250")
# the loop bench's tracking window
FROM_NS=41
TO_NS=191

yt_find_codes "$TARGET_HZ"
vring_start=$(yt_value ring_p${PVT}_b${BAND}_f${FINE}.meas vring_v)

# The drawn yt_osc with the supply pins of its transistors split by block, each device placed by
# its output net (its gate for the dummy load, whose other pins are all on vddb). The wire
# capacitances stay on vddb and vring, and a device that falls in no block stops the bench.
awk '
    function block(net) {
        if (net ~ /^n[123]$/) return "ring"
        if (net ~ /^(early_s[123]|mid_s[123]|sample[123])$/) return "sampler"
        if (net ~ /^(early_b|ph_buf)$/) return "buffer"
        if (net ~ /^(early_c|ph_cnt)$/) return "counter"
        if (net ~ /^(early_d|dummy)$/) return "dummy"
        if (net ~ /^hold[123]$/) return "hold"
        if (net ~ /^(xff[0-9]_.*|state[012])$/) return "flop"
        if (net ~ /^(ref[a-z]*|delay[12]|clock)$/) return "ref"
        return ""
    }
    function supply(net) { return net == "vddb" || net == "vring" || net == "vss" }
    /^\.subckt yt_osc / {
        if ($0 != ".subckt yt_osc vring vddb vss ref ph_buf ph_cnt state0 state1 state2") {
            print "unexpected yt_osc pins: " $0 > "/dev/stderr"; bad = 1; exit 1
        }
        inside = 1
        print ".subckt yt_osc_blocks vring vddb vss ref ph_buf ph_cnt state0 state1 state2"
        print "+ vring_ring vring_sampler vring_buffer vring_counter vring_dummy"
        print "+ vddb_sampler vddb_hold vddb_flop vddb_ref vddb_buffer_tap vddb_counter_tap vddb_dummy"
        next
    }
    inside && /^\.ends/ { inside = 0; print ".ends yt_osc_blocks"; next }
    inside && /^\+/ { print "continued line in yt_osc: " $0 > "/dev/stderr"; bad = 1; exit 1 }
    inside && toupper(substr($1, 1, 1)) == "X" && $6 ~ /fet/ {
        output = !supply($2) ? $2 : (!supply($4) ? $4 : $3)
        name = block(output)
        if (name == "") { print "no block for " $1 " (net " output ")" > "/dev/stderr"; bad = 1; exit 1 }
        for (pin = 2; pin <= 5; pin++) {
            if ($pin == "vddb")
                $pin = "vddb_" (name == "buffer" || name == "counter" ? name "_tap" : name)
            else if ($pin == "vring") {
                if (name ~ /^(hold|flop|ref)$/) { print "vring device in block " name ": " $1 > "/dev/stderr"; bad = 1; exit 1 }
                $pin = "vring_" name
            }
        }
        devices[name]++
    }
    { print }
    END {
        if (bad) exit 1
        for (name in devices) printf "%s %d\n", name, devices[name] > "blocks_devices.txt"
    }' "$SIGNOFF_NETLIST" > blocks_netlist.spice || fail "the yt_osc of $SIGNOFF_NETLIST could not be split by block"
grep -q '^\.subckt yt_osc_blocks ' blocks_netlist.spice || fail "no yt_osc in $SIGNOFF_NETLIST"

# block name, its zero-volt source, and the supply it is costed at: the vring sources take the
# vdda voltage, because the DAC draws their current from vdda
blocks="bias:vbias_supply:vdda dac:vdac_supply:vdda dac_out:vdac_out:vdda
ring:vring_ring:vdda sampler_tap_vring:vring_sampler:vdda buffer_tap_vring:vring_buffer:vdda
counter_tap_vring:vring_counter:vdda dummy_tap_vring:vring_dummy:vdda
sampler_tap:vosc_sampler:vddb sampler_gate:vosc_hold:vddb flop:vosc_flop:vddb ref_path:vosc_ref:vddb
buffer_tap:vosc_buffer:vddb counter_tap:vosc_counter:vddb dummy_tap:vosc_dummy:vddb
counter:vcounter_supply:vddb buffer:vbuffer_supply:vddb"
currents=$(for block in $blocks; do IFS=: read -r _ source _ <<< "$block"; echo -n " i(v.xana.$source)"; done)

{
    echo "* power by block in tracking at band $BAND fine $FINE, ratio word $RATIO"
    echo ".options klu"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_DIR/blocks_netlist.spice"
    echo ".include $ROOT/benches/power_blocks.spice"
    echo ".include $CELLS"
    yt_fixture 0
    yt_logic_cosim "$RATIO" 2 "$BAND" "$FINE" "$PVT"
    echo ".ic v(xana.xosc.n1)=0 v(vring)=$vring_start"
    cat <<DECK
.control
save v(lo) v(vdda) i(vdda_src) v(vddb) i(vddb_src) v(vring)$currents
tran 5p ${TO_NS}n 0 20p
wrdata blocks.wave v(lo) v(vdda) i(vdda_src) v(vddb) i(vddb_src) v(vring)$currents
rusage all
.endc
.end
DECK
} > blocks.sp
YT_NICE=${YT_NICE:-10} yt_spice blocks.sp

# average power of every block over the window, as the loop bench reads its analog power
pairs=()
for block in $blocks; do
    IFS=: read -r _ source rail <<< "$block"
    pairs+=(--pair "v($rail),i(v.xana.$source)")
done
"$TOOLS/power" blocks.wave "${pairs[@]}" --from ${FROM_NS}e-9 --to ${TO_NS}e-9 > blocks_power.meas
"$TOOLS/power" blocks.wave --pair "v(vdda),i(vdda_src)" --pair "v(vddb),i(vddb_src)" --deliver \
    --from ${FROM_NS}e-9 --to ${TO_NS}e-9 > power.meas
"$TOOLS/power" blocks.wave --pair "v(vring),i(v.xana.vdac_out)" --from ${FROM_NS}e-9 --to ${TO_NS}e-9 > vring_power.meas
"$TOOLS/edges" blocks.wave --duty --col "v(lo)" --half-of "v(vddb)" --from ${FROM_NS}e-9 --to ${TO_NS}e-9 > duty.meas ||
    fail "no duty cycle of lo in blocks.wave"

uw() {
    local k=0 block
    for block in $blocks; do
        [ "${block%%:*}" = "$1" ] && { calc "$(yt_value blocks_power.meas power_w_$k) * 1e6"; return; }
        k=$((k + 1))
    done
    fail "no block $1"
}
vdda_uw=$(calc "$(yt_value power.meas power_w_0) * 1e6")
vddb_uw=$(calc "$(yt_value power.meas power_w_1) * 1e6")
dac_out_uw=$(uw dac_out)

echo "pvt_code = $PVT"
echo "band = $BAND"
echo "fine = $FINE"
echo "# run: tracking, reference 0 ps late, $FROM_NS to $TO_NS ns; average power in uW"
echo "vdda_uw = $vdda_uw"
echo "vddb_uw = $vddb_uw"
echo "analog_power_mw = $(calc "($vdda_uw + $vddb_uw) / 1e3")"
echo "# vdda: bias, and the DAC with its output into vring, costed at vdda"
echo "bias_uw = $(uw bias)"
echo "dac_uw = $(uw dac)"
echo "dac_out_uw = $dac_out_uw"
echo "dac_overhead_uw = $(calc "$(uw bias) + $(uw dac) - $dac_out_uw")"
echo "vring_delivered_uw = $(calc "$(yt_value vring_power.meas power_w_0) * 1e6")"
for block in ring sampler_tap_vring buffer_tap_vring counter_tap_vring dummy_tap_vring; do
    echo "${block}_uw = $(uw $block)"
done
echo "vring_rest_uw = $(calc "$dac_out_uw - $(uw ring) - $(uw sampler_tap_vring) - $(uw buffer_tap_vring) - $(uw counter_tap_vring) - $(uw dummy_tap_vring)")"
echo "vdda_rest_uw = $(calc "$vdda_uw - $(uw bias) - $(uw dac)")"
echo "# vddb"
for block in sampler_tap sampler_gate flop ref_path buffer_tap counter_tap dummy_tap counter buffer; do
    echo "${block}_uw = $(uw $block)"
done
echo "vddb_rest_uw = $(calc "$vddb_uw - $(uw sampler_tap) - $(uw sampler_gate) - $(uw flop) - $(uw ref_path) - $(uw buffer_tap) - $(uw counter_tap) - $(uw dummy_tap) - $(uw counter) - $(uw buffer)")"
echo "# blocks, each tap with its own first stage on vring"
sampler_total=$(calc "$(uw sampler_tap_vring) + $(uw sampler_tap)")
flop_total=$(calc "$(uw sampler_gate) + $(uw flop)")
counter_total=$(calc "$(uw counter_tap_vring) + $(uw counter_tap) + $(uw counter)")
buffer_total=$(calc "$(uw buffer_tap_vring) + $(uw buffer_tap) + $(uw buffer)")
dummy_total=$(calc "$(uw dummy_tap_vring) + $(uw dummy_tap)")
overhead=$(calc "$(uw bias) + $(uw dac) - $dac_out_uw")
echo "block_ring_uw = $(uw ring)"
echo "block_dac_bias_uw = $overhead"
echo "block_sampler_taps_uw = $sampler_total"
echo "block_samplers_flops_uw = $flop_total"
echo "block_counter_uw = $counter_total"
echo "block_buffer_uw = $buffer_total"
echo "block_dummy_tap_uw = $dummy_total"
echo "block_ref_path_uw = $(uw ref_path)"
echo "blocks_sum_uw = $(calc "$(uw ring) + $overhead + $sampler_total + $flop_total + $counter_total + $buffer_total + $dummy_total + $(uw ref_path)")"
echo "# lo at the mixer gates"
echo "lo_duty_pct = $(yt_value duty.meas duty_pct)"
echo "lo_duty_cycles = $(yt_value duty.meas cycles)"
