#!/usr/bin/env bash
# Closed loop at one corner, in the split of runs that the transistor speed calls for:
# a settling run with the ring and counter behavioural, fitted to the ring measured here, and
# twelve reference cycles of the whole IP on transistors in tracking for spur and power.
source "$(dirname "$0")/lib.sh"
yt_setup

RATIO=5888
TARGET_HZ=$(calc "$RATIO * 156250")
SETTLE_US=30
HOLD_US=3
half=$(calc "$VDD / 2")

yt_find_codes "$TARGET_HZ"

# ring against current around the target, for the behavioural ring
for point in "$((BAND - 1)) 0" "$((BAND - 1)) 1023" "$BAND 0" "$BAND 256" "$BAND 512" "$BAND 768" \
             "$BAND 1023" "$((BAND + 1)) 0" "$((BAND + 1)) 1023"; do
    set -- $point
    [ "$1" -ge 0 ] && [ "$1" -le 31 ] && echo "$1 $2"
done | xargs -P "$JOBS" -n 2 bash -c 'yt_ring_point "$0" "$1"' | sort -n -k1,1 -k2,2 > fit_points.txt
awk '{ print $1, $2, $3 }' fit_points.txt > fit_dac_in.txt
yt_dac_currents fit_dac_in.txt fit_dac > fit_dac.out
paste fit_dac.out fit_points.txt | awk '$1 == $4 && $2 == $5 { print $3, $6, $7; next } { exit 1 }' |
    sort -g > fit_table.txt || fail "DAC currents and fit points do not line up"
"$TOOLS/ringfit" fit fit_table.txt --out ring > fit.meas
lsb_hz=$(awk -v b="$BAND" '$1 == b && $2 == 0 { low = $4 } $1 == b && $2 == 1023 { high = $4 }
    END { printf "%.6g", (high - low) / 1023 }' fit_points.txt)

# Tracking cycles: the whole IP on transistors, started in lock at ratio 23.0, counter off.
# Its wall time per simulated microsecond decides whether the settling run can be on transistors too.
{
    yt_whole_ip_deck "tracking cycles at band $BAND fine $FINE, ratio word $RATIO" "$RATIO" 2 "$BAND" "$FINE"
    cat <<DECK
.control
tran 5p 400n 0 20p
wrdata tracking.wave v(lo) v(vdda) i(vdda_src) v(vddb) i(vddb_src)
.endc
.end
DECK
} > tracking.sp
start=$(date +%s.%N)
yt_spice tracking.sp
seconds=$(calc "$(date +%s.%N) - $start")
"$TOOLS/spur" tracking.wave --col "v(lo)" --from 100e-9 --to 400e-9 --fmin 600e6 --fmax 1.4e9 > spur.meas
"$TOOLS/power" tracking.wave --pair "v(vdda),i(vdda_src)" --pair "v(vddb),i(vddb_src)" --deliver \
    --from 100e-9 --to 400e-9 > power.meas

s_per_us=$(calc "$seconds / 0.4")
estimate_min=$(calc "$s_per_us * ($SETTLE_US) / 60")
echo "# speed: the tracking-cycles transient, 0.4 us of the whole IP on transistors"
echo "ngspice_s_per_us = $s_per_us"
echo "transistor_settling_estimate_min = $estimate_min"

if [ "$(calc "$estimate_min <= 30")" = 1 ]; then
    fail "a whole-transistor settling run fits in 30 minutes here; this bench has only the split"
fi

# Settling run: bias and DAC on transistors, ring and counter behavioural, logic cosimulated,
# started in tracking 2 MHz below the target. The behavioural ring draws the fitted current from
# vring through the ring's own decoupling capacitor; its phase runs in the cosimulated library.
offset=$(awk -v l="$lsb_hz" 'BEGIN { printf "%d", 2e6 / l + 0.5 }')
start_fine=$(( FINE - offset ))
[ $start_fine -ge 0 ] || fail "start code below zero: fine $FINE, offset $offset"
cntl=$(sed -n 's/^cntl_array = \[\(.*\)\]$/\1/p' ring.osc)
freq=$(sed -n 's/^freq_array = \[\(.*\)\]$/\1/p' ring.osc)
[ -n "$cntl" ] && [ -n "$freq" ] || fail "ring.osc has no tables"
sextant_freq=$(echo "$freq" | awk '{ for (i = 1; i <= NF; i++) printf "%s%.9g", (i > 1 ? " " : ""), 6 * $i; print "" }')
monitor=$(paste -d' ' <(echo "$cntl" | tr ' ' '\n') <(echo "$freq" | tr ' ' '\n') |
    awk '{ printf "%s%s, %.9g", (NR > 1 ? ", " : ""), $1, $2 / 1e6 } END { print "" }')
load=$(cat ring.load)
decap=$(awk '/^\.subckt yt_osc /, /^\.ends/' "$SIGNOFF_NETLIST" | grep -i '^X.* vring vss sky130_fd_pr__cap_mim' || true)
[ -n "$decap" ] || fail "no vring capacitor found in yt_osc"
{
    echo "* settling run from fine $start_fine at band $BAND, ratio word $RATIO"
    echo ".options klu"
    echo ".include $SIGNOFF_HEADER"
    # the sign-off netlist without the ring, counter and buffer, which follow as models
    awk '/^\.subckt (yt_osc|yt_counter|yt_buffer) / { skip = 1 } !skip { print } /^\.ends/ { skip = 0 }' "$SIGNOFF_NETLIST"
    echo ".include $ROOT/ip/analog.spice"
    echo ".include $CELLS"
    cat <<DECK
.subckt yt_osc vring vddb vss ref ph_buf ph_cnt state0 state1 state2
Bload vring vss I = pwl(v(vring), $load)
$decap
Bfrequency fmon vss V = pwl(v(vring), $monitor)
Rph_buf ph_buf vss 1meg
Rph_cnt ph_cnt vss 1meg
Rstate0 state0 vss 1meg
Rstate1 state1 vss 1meg
Rstate2 state2 vss 1meg
.ends yt_osc
* The counter is off in tracking, so its model holds its outputs low.
.subckt yt_counter vddb vss ph_cnt en ref count0 count1 count2 count3 count4
R0 count0 vss 1meg
R1 count1 vss 1meg
R2 count2 vss 1meg
R3 count3 vss 1meg
R4 count4 vss 1meg
.ends yt_counter
.subckt yt_buffer vddb vss ph_buf lo
Rlo lo vss 1meg
.ends yt_buffer
DECK
    yt_fixture
    yt_logic_cosim "$RATIO" 2 "$BAND" "$start_fine" ring
    cat <<DECK

* ring phase: one rising edge of the sextant clock for every sixth of a ring cycle
Asextant vring sextant_clock sextant_oscillator
.model sextant_oscillator d_osc cntl_array = [$cntl] freq_array = [$sextant_freq]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-13 fall_delay = 1e-13
.ic v(vring)=$(yt_vring_estimate "$BAND")

.control
tran 1n ${SETTLE_US}u 0 1n
meas tran f_mean_mhz avg v(xana.xosc.fmon) from=$((SETTLE_US - HOLD_US))u to=${SETTLE_US}u
meas tran lock_low min v(plocked) from=$((SETTLE_US - HOLD_US))u to=${SETTLE_US}u
echo "f_mean_mhz = \$&f_mean_mhz" > settling.meas
echo "lock_low_v = \$&lock_low" >> settling.meas
wrdata settling.wave v(xana.xosc.fmon) v(plocked) v(vring)
.endc
.end
DECK
} > settling.sp
yt_spice settling.sp

f_mean=$(yt_value settling.meas f_mean_mhz)
lock_low=$(yt_value settling.meas lock_low_v)
echo "# run: settling, behavioural ring and counter fitted at this corner, bias and DAC on transistors"
echo "fit_points = $(yt_value fit.meas fit_points)"
echo "fit_rms_err_pct = $(yt_value fit.meas fit_rms_err_pct)"
echo "start_offset_khz = $(calc "-$offset * $lsb_hz / 1e3")"
echo "# run: settling"
echo "locked = $([ "$(calc "$lock_low > $half")" = 1 ] && echo 1 || echo 0)"
if "$TOOLS/edges" settling.wave --col "v(plocked)" --level "$half" --min-edges 1 > lock_edges.meas 2> /dev/null; then
    echo "# run: settling"
    echo "lock_first_us = $(calc "$(yt_value lock_edges.meas t_first_s) * 1e6")"
fi
echo "# run: settling, mean over the last $HOLD_US us"
echo "lock_err_khz = $(calc "(($f_mean) * 1e6 - $TARGET_HZ) / 1e3" | awk '{ print ($1 < 0 ? -$1 : $1) }')"
echo "# run: tracking cycles, whole IP on transistors, ratio 23.0, counter off"
echo "ref_spur_dbc = $(yt_value spur.meas ref_spur_dbc)"
echo "carrier_mhz = $(calc "$(yt_value spur.meas carrier_hz) / 1e6")"
echo "# run: tracking cycles"
echo "analog_power_mw = $(calc "$(yt_value power.meas power_w_total) * 1e3")"
