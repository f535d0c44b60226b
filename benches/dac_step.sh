#!/usr/bin/env bash
# Fine-code step of the DAC into the extracted ring at the target band: overshoot and 5 % settling
# of the ring frequency for a step up and a step down of 256 LSB.
source "$(dirname "$0")/lib.sh"
yt_setup
[ -x "$TOOLS/stepsettle" ] || fail "$TOOLS/stepsettle is not built; run make first"

TARGET_HZ=920e6
LOW=${YT_STEP_LOW:-384}
HIGH=${YT_STEP_HIGH:-640}
TOL=0.05
GUESS_BAND=16
# The ring's frequency goes as its current to a power near 0.7 (0.785 in the ring bench's fit at
# tt). From a first point within 5 % of the target, powers of 0.65 to 0.8 move the target current
# by under 1.5 %, less than a band step.
BETA=0.7
# The ring starts from the operating point and comes within 0.2 MHz of its frequency in about
# 10 ns. The code steps 1 ns after a reference edge, where the logic changes it, and the
# frequency before the step is read up to 1 ns before that edge.
PRE_FROM_NS=12
PRE_TO_NS=24
STEP_NS=26
AFTER_NS=${YT_STEP_AFTER_NS:-110}
# The frequency is read over 8 ring cycles, a third of a reference period, which is shorter than
# the loop resolves. A single cycle's frequency scatters by 3 to 5 % of a 256 LSB step, from
# the time steps and the samplers' kicks at each reference edge.
CYCLES=8
half=$(calc "$VDD / 2")

# the trim that the sequencer chooses, then the target band from one ring point and the DC
# currents of every band's mid code
yt_choose_pvt $TARGET_HZ
yt_ring_point $GUESS_BAND 512 > guess.txt
read -r _ _ vring_guess f_guess < guess.txt
for band in $(seq 0 31); do echo "$band 512 $vring_guess"; done > bands.in
yt_dac_points bands.in bands_dac > bands.txt
BAND=$(awk -v g=$GUESS_BAND -v f="$f_guess" -v t=$TARGET_HZ -v beta=$BETA '
    { current[$1] = $3 }
    END { need = current[g] * (t / f) ^ (1 / beta); best = 0
          for (b = 1; b < 32; b++) if ((current[b] - need) ^ 2 < (current[best] - need) ^ 2) best = b
          print best }' bands.txt)
# vring from the tuning slope at tt, within 2 mV at tt, ss and ff. At the crossings the band lies
# far from the guess and the slope differs, and a start 43 mV off (ss, -40 C, band 31) left vdump
# 21 mV from vring when the step came, so there the chosen band's own point sets vring.
if [ $(( BAND - GUESS_BAND )) -ge -2 ] && [ $(( BAND - GUESS_BAND )) -le 2 ]; then
    VRING=$(calc "$vring_guess + 0.0068 * ($BAND - $GUESS_BAND)")
else
    VRING=$(yt_ring_point "$BAND" 512 | awk '{ print $3 }')
fi

# Operating points of bias and DAC at both codes with vring held, which start the transients.
# The stacked fine cells settle in microseconds, so the runs start from these node voltages.
yt_dac_guesses "$BAND" "$VRING" step
{
    echo "* bias and DAC at band $BAND, codes $LOW and $HIGH, vring held at $VRING V"
    yt_dac_basis_head "$BAND" "$VRING" "$(yt_dac_guess_params step)"
    echo ".options reltol=1e-5"
    echo ".control"
    echo "set filetype=ascii"
    for code in $LOW $HIGH; do
        echo "alter vcode dc=$code"
        echo "op"
        echo "write op_$code.raw"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > step_op.sp
yt_spice step_op.sp

# .ic lines for the nodes of yt_bias and yt_dac in the whole IP
initial_conditions() {
    awk '/^Variables:/ { names = 1; next } /^Values:/ { names = 0; values = 1; next }
        names && NF >= 3 { node = $2; sub(/^v\(/, "", node); sub(/\)$/, "", node); name[$1] = node }
        values { for (k = (n == 0 ? 2 : 1); k <= NF; k++) value[n++] = $k }
        END { for (k = 0; k < n; k++) {
                  node = name[k]
                  if (node ~ /^x(dac|bias)\.[a-z0-9_]+$/) printf ".ic v(xana.%s)=%s\n", node, value[k]
                  else if (node == "vbp") printf ".ic v(vbp)=%s\n", value[k] } }' "$1"
}

# step runs, side by side
for direction in up down; do
    if [ $direction = up ]; then from=$LOW; to=$HIGH; else from=$HIGH; to=$LOW; fi
    mkdir -p $direction
    cp .spiceinit $direction/
    {
        echo "* fine step $from to $to at band $BAND"
        yt_includes
        yt_fixture
        echo ".param band=$BAND pvt=$PVT fine_from=$from fine_to=$to t_step=${STEP_NS}n t_edge=100p count_en=0"
        echo ".include $ROOT/benches/dac_step_codes.spice"
        initial_conditions op_$from.raw
        echo ".ic v(xana.xosc.n1)=0 v(vring)=$VRING"
        echo ".control"
        echo "save v(lo) v(vring) ${YT_STEP_SAVE:-}"
        # With a maximum step of 20 ps this deck stopped at the fourth reference edge (75 ns) with
        # a time step too small, and so did the fixture alone with the IP replaced by a resistor,
        # which ran with 19 and 25 ps.
        echo "tran 5p $(( STEP_NS + AFTER_NS ))n 0 19p"
        echo "wrdata step.wave v(lo) v(vring) ${YT_STEP_SAVE:-}"
        echo "rusage all"
        echo ".endc"
        echo ".end"
    } > $direction/run.sp
done
printf '%s\n' up down | xargs -P 2 -I{} bash -c 'cd {} && yt_spice run.sp'

for direction in up down; do
    "$TOOLS/edges" $direction/step.wave --col "v(lo)" --level "$half" --from ${PRE_FROM_NS}e-9 --to ${PRE_TO_NS}e-9 \
        > $direction/pre.meas
    "$TOOLS/edges" $direction/step.wave --col "v(lo)" --level "$half" --from ${PRE_FROM_NS}e-9 \
        --out $direction/edges.txt > /dev/null
done
f_low=$(yt_value up/pre.meas freq_hz)
f_high=$(yt_value down/pre.meas freq_hz)
"$TOOLS/stepsettle" up/edges.txt --step ${STEP_NS}e-9 --start "$f_low" --final "$f_high" --tol $TOL --cycles $CYCLES > up.meas
"$TOOLS/stepsettle" down/edges.txt --step ${STEP_NS}e-9 --start "$f_high" --final "$f_low" --tol $TOL --cycles $CYCLES > down.meas

echo "pvt_code = $PVT"
echo "band = $BAND"
echo "fine_low = $LOW"
echo "fine_high = $HIGH"
echo "vring_start_v = $VRING"
echo "f_low_mhz = $(calc "$f_low / 1e6")"
echo "f_high_mhz = $(calc "$f_high / 1e6")"
for direction in up down; do
    echo "overshoot_${direction}_pct = $(yt_value $direction.meas overshoot_pct)"
    echo "settle_${direction}_ns = $(calc "$(yt_value $direction.meas settle_s) * 1e9")"
done
echo "overshoot_pct = $(calc "$(yt_value up.meas overshoot_pct) > $(yt_value down.meas overshoot_pct) ? $(yt_value up.meas overshoot_pct) : $(yt_value down.meas overshoot_pct)")"
echo "settle_ns = $(calc "1e9 * ($(yt_value up.meas settle_s) > $(yt_value down.meas settle_s) ? $(yt_value up.meas settle_s) : $(yt_value down.meas settle_s))")"
