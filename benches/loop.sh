#!/usr/bin/env bash
# Closed loop at one corner, in the split of runs that the transistor speed calls for: a settling
# run with the ring and counter behavioural, fitted to the ring measured here, six short runs of
# the whole IP on transistors in tracking for spur and power, and one of the whole IP through a
# ratio step in acquisition, against the loop model. The runs after the code search are
# independent and go side by side, each in its own folder.
source "$(dirname "$0")/lib.sh"
yt_setup

RATIO=5888
TARGET_HZ=$(calc "$RATIO * 156250")
SETTLE_US=18
HOLD_US=3
SPUR_PHASES_PS="0 30 60 90 120 150"
# Spur and power over the 6 reference cycles after 41 ns: read over 41 to 191 ns and over 91 to
# 241 ns, the 18 tracking runs of the .ci/run of 850c018 differed by at most 0.6 dB
# (doc/notes/ci-wall-time.md).
SPUR_FROM_NS=41
SPUR_TO_NS=191
STEP_RATIO=5952
STEP_WRITE_CYCLE=4
STEP_CYCLES=40
MODEL=$ROOT/build/model/yt_model
[ -x "$MODEL" ] && [ -x "$TOOLS/stepcompare" ] || fail "the loop model or stepcompare is not built; run make first"
half=$(calc "$VDD / 2")

# The code search, the ratio step and the settling run set the bench's wall time, so they run
# ahead of the spur runs and of the other benches.
export YT_NICE=0

yt_find_codes "$TARGET_HZ"

# vring as the ring settled at the found codes, where every run starts
vring_start=$(yt_value ring_p${PVT}_b${BAND}_f${FINE}.meas vring_v)

# one folder for each run of the whole loop
new_run() {
    mkdir -p "$1"
    cp .spiceinit "$1/"
}

# Tracking runs: the whole IP on transistors at ratio 23.0 with the counter off, started in lock
# with the reference delayed by 0 to 150 ps. The three equal ring nodes repeat the sampling kick
# every sextant (181 ps at 920 MHz), so these start phases cover every sampling point in one.
for phase in $SPUR_PHASES_PS; do
    new_run spur_$phase
    {
        yt_whole_ip_deck "tracking at band $BAND fine $FINE, ratio word $RATIO, reference $phase ps late" \
            "$RATIO" 2 "$BAND" "$FINE" "$vring_start" "${phase}p"
        cat <<DECK
.control
save v(lo) v(vdda) i(vdda_src) v(vddb) i(vddb_src)
tran 5p ${SPUR_TO_NS}n 0 20p
wrdata tracking.wave v(lo) v(vdda) i(vdda_src) v(vddb) i(vddb_src)
rusage all
.endc
.end
DECK
    } > spur_$phase/run.sp
done

# Ratio step: the whole IP on transistors preset in acquisition at the found codes, RATIO written
# through the logic's register port on a ref edge a few cycles in, then STEP_CYCLES more cycles.
# The run stops 2 ns past the last ref edge, because a stop time on a source's corner aborts it.
new_run ratio_step
{
    yt_whole_ip_deck "acquisition at band $BAND fine $FINE, ratio word $RATIO, RATIO $STEP_RATIO written on cycle $STEP_WRITE_CYCLE" \
        "$RATIO" 1 "$BAND" "$FINE" "$vring_start" 0 0 "$STEP_RATIO" "$STEP_WRITE_CYCLE"
    vectors="v(lo) v(ref) v(pupdate) v(xana.xosc.refn) v(xana.xosc.refp)"
    vectors+=" v(xana.xosc.sample1) v(xana.xosc.sample2) v(xana.xosc.sample3) v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)"
    vectors+="$(for i in $(seq 9 -1 0); do echo -n " v(pfine$i)"; done)"
    echo ".control"
    echo "save $vectors"
    echo "tran 5p $(( (STEP_WRITE_CYCLE + STEP_CYCLES) * 25 + 2 ))n 0 20p"
    echo "wrdata step.wave $vectors"
    cat <<DECK
rusage all
.endc
.end
DECK
} > ratio_step/run.sp

# The whole-IP runs need only the codes, so they start now, side by side, while the behavioural
# ring is fitted and the settling run goes; the longest run first.
whole_ip_runs() {
    { echo ratio_step; for phase in $SPUR_PHASES_PS; do echo "spur_$phase"; done; } |
        xargs -P "$JOBS" -I{} bash -c 'cd {} && { [ {} = ratio_step ] || export YT_NICE=10; } && yt_spice run.sp'
}
yt_background whole_ip_runs
whole_ip=$!

# ring against current around the target, for the behavioural ring
for point in "$((BAND - 1)) 0" "$((BAND - 1)) 1023" "$BAND 0" "$BAND 256" "$BAND 512" "$BAND 768" \
             "$BAND 1023" "$((BAND + 1)) 0" "$((BAND + 1)) 1023"; do
    set -- $point
    [ "$1" -ge 0 ] && [ "$1" -le 31 ] && echo "$1 $2"
done | JOBS=2 yt_ring_points > fit_points.txt
yt_join_currents fit < fit_points.txt | awk '{ print $3, $4, $5 }' | sort -g > fit_table.txt
"$TOOLS/ringfit" fit fit_table.txt --out ring > fit.meas
lsb_hz=$(awk -v b="$BAND" '$1 == b && $2 == 0 { low = $4 } $1 == b && $2 == 1023 { high = $4 }
    END { printf "%.6g", (high - low) / 1023 }' fit_points.txt)

# The ring points run with the counter off, and the ratio step runs in acquisition with it on.
count_shift_ppm=$(yt_ring_shift_ppm "$BAND" "$FINE" YT_COUNT=1) && [ -n "$count_shift_ppm" ] ||
    fail "no counter-on shift at band $BAND fine $FINE"

# Counter timing at the target, the ring's current there from this run's ring points
# (benches/counter_timing.spice), and the DAC step responses at the found code into the ring load
# fitted to these points. Both need only the ring points, so they go beside the settling and
# whole-IP runs, at the niceness of the other benches.
awk '{ print $3, $4, $5 }' fit.out | yt_current_at "$TARGET_HZ" > counter_point.txt
read -r counter_current counter_vring counter_hz < counter_point.txt
awk '{ print $4, $3 }' fit.out > ring_load.txt
ring_load=$(yt_ring_load_fit ring_load.txt)
beside_runs() {
    export YT_NICE=5
    yt_counter_timing "$counter_current" "$counter_vring" "$counter_hz"
    yt_dac_response "$BAND" "$FINE" "$ring_load"
}
yt_background beside_runs
beside=$!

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
decap=$(awk '/^\.subckt yt_osc /, /^\.ends/' "$SIGNOFF_NETLIST" | grep -i '^X.* vring vss sky130_fd_pr__cap_mim' || true)
[ -n "$decap" ] || fail "no vring capacitor found in yt_osc"
new_run settling
{
    echo "* settling run from fine $start_fine at band $BAND, ratio word $RATIO"
    echo ".options klu"
    echo ".include $SIGNOFF_HEADER"
    # the sign-off netlist without the ring, counter and buffer, which follow as models
    awk '/^\.subckt (yt_osc|yt_counter|yt_buffer) / { skip = 1 } !skip { print } /^\.ends/ { skip = 0 }' "$SIGNOFF_NETLIST"
    echo ".include $ROOT/ip/analog.spice"
    echo ".include $CELLS"
    echo ".include $ROOT/benches/ring_models.spice"
    cat <<DECK
.subckt yt_osc vring vddb vss ref ph_buf ph_cnt state0 state1 state2
Bload vring vss I = pwl(v(vring), $(cat ring.load))
$decap
Bfrequency fmon vss V = pwl(v(vring), $monitor)
Rph_buf ph_buf vss 1meg
Rph_cnt ph_cnt vss 1meg
Rstate0 state0 vss 1meg
Rstate1 state1 vss 1meg
Rstate2 state2 vss 1meg
.ends yt_osc
DECK
    yt_fixture
    yt_logic_cosim "$RATIO" 2 "$BAND" "$start_fine" "$PVT" ring
    cat <<DECK

* ring phase: one rising edge of the sextant clock for every sixth of a ring cycle
Asextant vring sextant_clock sextant_oscillator
.model sextant_oscillator d_osc cntl_array = [$cntl] freq_array = [$sextant_freq]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-13 fall_delay = 1e-13
.ic v(vring)=$vring_start

.control
save v(xana.xosc.fmon) v(plocked) v(vring)
tran 1n ${SETTLE_US}u 0 1n
meas tran f_mean_mhz avg v(xana.xosc.fmon) from=$((SETTLE_US - HOLD_US))u to=${SETTLE_US}u
meas tran lock_low min v(plocked) from=$((SETTLE_US - HOLD_US))u to=${SETTLE_US}u
echo "f_mean_mhz = \$&f_mean_mhz" > settling.meas
echo "lock_low_v = \$&lock_low" >> settling.meas
wrdata settling.wave v(xana.xosc.fmon) v(plocked) v(vring)
.endc
.end
DECK
} > settling/run.sp

# Band-end currents for the model's band table. The three bands of the ring points take their
# measured vring, and the others the start estimate, which only moves bands that the step never uses.
for band in $(seq 0 31); do
    for fine in 0 1023; do
        awk -v b="$band" -v f="$fine" -v v="$(yt_vring_estimate "$band")" \
            '$1 == b && $2 == f { v = $3 } END { printf "%d %d %s\n", b, f, v }' fit_points.txt
    done
done > band_dac_in.txt
yt_dac_points band_dac_in.txt band_dac > band_currents.txt

(cd settling && yt_spice run.sp) || fail "the settling run failed; see settling/run.log"
yt_wait $whole_ip || fail "a whole-IP run failed; see the run.log in its folder"
yt_wait $beside || fail "the counter timing or the DAC step responses failed; see counter_timing and dac_response"
yt_counter_options
yt_dac_tables

# spur and power of each tracking run
for phase in $SPUR_PHASES_PS; do
    "$TOOLS/spur" spur_$phase/tracking.wave --col "v(lo)" --from ${SPUR_FROM_NS}e-9 --to ${SPUR_TO_NS}e-9 \
        --fmin 600e6 --fmax 1.4e9 --min-periods 6 > spur_$phase/spur.meas
    seconds=$(awk '/Total analysis time/ { print $NF }' spur_$phase/run.log)
    [ -n "$seconds" ] || fail "no analysis time in spur_$phase/run.log"
    echo "$phase $(yt_value spur_$phase/spur.meas ref_spur_dbc) $(yt_value spur_$phase/spur.meas carrier_hz) $seconds"
done > spur_phases.txt
"$TOOLS/power" spur_0/tracking.wave --pair "v(vdda),i(vdda_src)" --pair "v(vddb),i(vddb_src)" --deliver \
    --from ${SPUR_FROM_NS}e-9 --to ${SPUR_TO_NS}e-9 > power.meas
# share of each ring cycle that lo spends above half of vddb, at the mixer gates
"$TOOLS/edges" spur_0/tracking.wave --duty --col "v(lo)" --half-of "v(vddb)" \
    --from ${SPUR_FROM_NS}e-9 --to ${SPUR_TO_NS}e-9 > lo_duty.meas || fail "no duty cycle of lo in spur_0/tracking.wave"

# sampler aperture at the ratio-step run's 25 ns ref edge, and the samplers' tracking lag over the run
aperture_ps=$(yt_aperture_ps ratio_step/step.wave)
hold_lag_ps=$(yt_hold_lag_ps ratio_step/step.wave)

# The model at the same codes, its band table from the ring points and band-end currents of this
# run. The model releases reset one ref edge later than the cosimulated logic, whose reset input is
# already high at the 25 ns edge, so its write goes one cycle later to keep the same number of
# cycles between reset and write.
awk '{ print $1, $2, $4, $3, $5 }' fit.out > model_points.txt
"$MODEL" fit model_points.txt band_currents.txt --out model_bands.txt > model_fit.meas
"$MODEL" step model_bands.txt --ratios "$RATIO" --band "$BAND" --fine "$FINE" \
    --write-cycle $((STEP_WRITE_CYCLE + 1)) --to "$STEP_RATIO" --cycles $((STEP_CYCLES + 1)) --out model_step.txt \
    --aperture-ps "$aperture_ps" --delay-ps "$hold_lag_ps" "${counter_options[@]}" \
    --beta "$(yt_value model_fit.meas beta)" --pvt-ref "$PVT" \
    --count-shift-ppm "$count_shift_ppm" "${dac_tables[@]}" > model_step.meas

# Every period after the write is compared. The model runs one cycle past the transistors, because
# whether its code changes in the last period shows only on the cycle after.
"$TOOLS/stepcompare" ratio_step/step.wave --lo "v(lo)" --ref "v(ref)" --update "v(pupdate)" \
    --fine "$(seq 9 -1 0 | awk '{ printf "%sv(pfine%d)", (NR > 1 ? "," : ""), $1 }')" --level "$half" \
    --write-after "$(calc "($STEP_WRITE_CYCLE - 0.5) * 25e-9")" --model model_step.txt \
    --step-hz "$(calc "($STEP_RATIO - $RATIO) * 156250")" --out step_compare.txt > step.meas ||
    fail "the ratio-step comparison failed"
step_seconds=$(awk '/Total analysis time/ { print $NF }' ratio_step/run.log)
[ -n "$step_seconds" ] || fail "no analysis time in ratio_step/run.log"

f_mean=$(yt_value settling/settling.meas f_mean_mhz)
lock_low=$(yt_value settling/settling.meas lock_low_v)
echo "# codes for the target: the trim that the sequencer chooses, then the band and fine code"
echo "pvt_code = $PVT"
echo "# fit of the behavioural ring, ring transients around band $BAND at this corner"
echo "fit_points = $(yt_value fit.meas fit_points)"
echo "fit_rms_err_pct = $(yt_value fit.meas fit_rms_err_pct)"
echo "start_offset_khz = $(calc "-$offset * $lsb_hz / 1e3")"
echo "# run: settling, behavioural ring and counter fitted at this corner, bias and DAC on transistors"
echo "locked = $([ "$(calc "$lock_low > $half")" = 1 ] && echo 1 || echo 0)"
if "$TOOLS/edges" settling/settling.wave --col "v(plocked)" --level "$half" --min-edges 1 > lock_edges.meas 2> /dev/null; then
    echo "lock_first_us = $(calc "$(yt_value lock_edges.meas t_first_s) * 1e6")"
fi
echo "# run: settling, mean over the last $HOLD_US us"
echo "lock_err_khz = $(calc "(($f_mean) * 1e6 - $TARGET_HZ) / 1e3" | awk '{ print ($1 < 0 ? -$1 : $1) }')"
echo "# runs: tracking, whole IP on transistors, ratio 23.0, counter off, six start phases 30 ps apart"
awk '{ printf "ref_spur_%sps_dbc = %s\n", $1, $2 }' spur_phases.txt
awk 'NR == 1 || $2 > worst { worst = $2 } NR == 1 || $2 < best { best = $2 }
    END { printf "ref_spur_dbc = %s\nref_spur_spread_db = %.4g\n", worst, worst - best }' spur_phases.txt
echo "carrier_mhz = $(calc "$(yt_value spur_0/spur.meas carrier_hz) / 1e6")"
echo "# run: tracking, reference 0 ps late"
echo "analog_power_mw = $(calc "$(yt_value power.meas power_w_total) * 1e3")"
echo "lo_duty_pct = $(yt_value lo_duty.meas duty_pct)"
echo "# run: ratio step, whole IP on transistors in acquisition from band $BAND fine $FINE, RATIO $RATIO to $STEP_RATIO on cycle $STEP_WRITE_CYCLE, $STEP_CYCLES cycles after, against the loop model"
for figure in step_dev_pct step_worst_cycle step_periods step_skipped_periods step_update_dev_pct step_updates \
              step_model_updates step_unmatched_updates step_final_code step_final_mhz; do
    echo "$figure = $(yt_value step.meas $figure)"
done
echo "step_model_final_code = $(yt_value step.meas model_final_code)"
echo "step_model_final_mhz = $(yt_value step.meas model_final_mhz)"
echo "count_shift_ppm = $count_shift_ppm"
echo "step_aperture_ps = $aperture_ps"
echo "# run: counter timing, oscillator, counter and buffer fed $counter_current A, ring at $(calc "$(yt_value counter_timing.meas counter_ring_hz) / 1e6") MHz"
for figure in count_step count_step_misfits stale_reads ripple_end count_misreads; do
    echo "$figure = $(yt_value counter_timing.meas $figure)"
done
echo "step_hold_lag_ps = $hold_lag_ps"
echo "step_model_fit_rms_err_pct = $(yt_value model_fit.meas fit_rms_err_pct)"
echo "step_ngspice_s_per_us = $(calc "$step_seconds / (($STEP_WRITE_CYCLE + $STEP_CYCLES) * 0.025 + 0.002)")"
echo "# speed: ngspice analysis seconds per simulated us of the whole IP, mean of the tracking runs"
awk -v us="$(calc "$SPUR_TO_NS / 1e3")" '{ sum += $4 } END { printf "ngspice_s_per_us = %.4g\n", sum / NR / us }' spur_phases.txt
