#!/usr/bin/env bash
# Step responses of bias and DAC into the fitted ring load, written as the loop model's DAC tables.
# Another bench calls this from its run folder: dac_response.sh BAND FINE, with the trim in PVT and
# the ring load's fit in YT_RING_LOAD ("ring_a=A ring_vt=V ring_b=B").
cd "$(dirname "$0")/.."
source benches/lib.sh
yt_setup
[ -x "$TOOLS/dacresponse" ] || fail "$TOOLS/dacresponse is not built; run make first"
[ $# = 2 ] || fail "usage: dac_response.sh BAND FINE"
BAND=$1
FINE=$2
[ "$BAND" -ge 0 ] && [ "$BAND" -le 31 ] && [ "$FINE" -ge 0 ] && [ "$FINE" -le 1023 ] ||
    fail "band $BAND or fine code $FINE out of range"
: "${PVT:?PVT is not set}"
[ -n "${YT_RING_LOAD:-}" ] || fail "YT_RING_LOAD is not set; the ring load comes from yt_ring_load_fit"
[[ $YT_RING_LOAD =~ ^ring_a=[-+0-9.eE]+\ ring_vt=[-+0-9.eE]+\ ring_b=[-+0-9.eE]+$ ]] ||
    fail "YT_RING_LOAD must read \"ring_a=A ring_vt=V ring_b=B\", not \"$YT_RING_LOAD\""

# The band search and the trim walk hold the fine code at mid-scale, so a band or trim step
# changes nothing else, and the walk probes band 15 (rtl/yt_band_search.sv, rtl/yt_logic.sv).
FINE_MID=512
TRIM_BAND=15

# fine steps of a few LSB and of the ratio step's size
SMALL=4
LARGE=222

STEP_AT=2n
FAST_STOP=200n
SLOW_STOP=${YT_DAC_RESPONSE_STOP:-40u}
# The band search and the walk count 64 reference cycles after each step. A fine step's tail is
# read at 100 ns, after the hold loop has settled, and fitted from 10 us, where only the filter's
# decay is left.
PROBE_SETTLE_NS=1600
FINE_TAIL_NS=100
FINE_FIT_FROM=10e-6

# the ring's vring capacitor in the netlist of this run
decap=$(yt_vring_decap)

# A small step stays inside the unit of FINE, because a unit carry is a step of its own kind.
unit_base=$(( FINE / 32 * 32 ))
small_low=$(( FINE - SMALL / 2 ))
(( small_low < unit_base )) && small_low=$unit_base
(( small_low + SMALL > unit_base + 31 )) && small_low=$(( unit_base + 31 - SMALL ))
# The large step is the ratio step's own, from FINE upwards, because its time depends on the binary
# part at both ends (doc/notes/dac-response.md).
large_low=$FINE
(( large_low + LARGE > 1023 )) && large_low=$(( 1023 - LARGE ))
band_from=$(( BAND > 0 ? BAND - 1 : 1 ))
pvt_from=$(( PVT > 0 ? PVT - 1 : 1 ))

# name, band, fine code and trim before and after the step, and the table's step size
steps="small $BAND $BAND $small_low $(( small_low + SMALL )) $PVT $PVT $SMALL
large $BAND $BAND $large_low $(( large_low + LARGE )) $PVT $PVT $LARGE
coarse $band_from $BAND $FINE_MID $FINE_MID $PVT $PVT 1
trim $TRIM_BAND $TRIM_BAND $FINE_MID $FINE_MID $pvt_from $PVT 1"
if [ "${YT_DAC_RESPONSE_DOWN:-0}" = 1 ]; then
    steps+="
small_down $BAND $BAND $(( small_low + SMALL )) $small_low $PVT $PVT $SMALL
large_down $BAND $BAND $(( large_low + LARGE )) $large_low $PVT $PVT $LARGE"
fi

mkdir -p dac_response
cp .spiceinit dac_response/
cd dac_response

deck_head() {
    local title=$1 band_from=$2 band_to=$3 fine_from=$4 fine_to=$5 pvt_from=$6 pvt_to=$7
    echo "* $title"
    yt_includes_dac
    echo ".param band_from=$band_from band_to=$band_to fine_from=$fine_from fine_to=$fine_to"
    echo ".param pvt_from=$pvt_from pvt_to=$pvt_to t_step=$STEP_AT t_edge=100p"
    echo ".param $YT_RING_LOAD $decap"
    echo ".include $ROOT/benches/dac_response.spice"
    # Gear, because the trapezoidal rule rings from one time point to the next at the slow run's
    # 20 ns steps by 5 % of a small step's tail. Newton's default tolerance would leave 100 nA.
    echo ".options reltol=1e-5 method=gear"
}

# buffered code nodes that differ between two settings
changed_nodes() {
    local band_from=$1 band_to=$2 fine_from=$3 fine_to=$4 pvt_from=$5 pvt_to=$6 i
    for i in 0 1 2 3 4; do
        (( (band_from >> i & 1) != (band_to >> i & 1) )) && echo "coarse$i"
        (( (fine_from >> i & 1) != (fine_to >> i & 1) )) && echo "lsb$i"
    done
    for i in $(seq 0 30); do
        (( (fine_from / 32 > i) != (fine_to / 32 > i) )) && echo "therm$i"
    done
    for i in 0 1 2; do
        (( (pvt_from >> i & 1) != (pvt_to >> i & 1) )) && echo "pvt$i"
    done
    return 0
}

# Three decks a step: the operating point after it, a fast run of the first FAST_STOP with a
# 100 ps limit, and a slow run to SLOW_STOP with a 20 ns limit for the filter's tail and the
# bypass opening again.
while read -r name band_from band_to fine_from fine_to pvt_from pvt_to size; do
    title="$name step: band $band_from to $band_to, fine $fine_from to $fine_to, trim $pvt_from to $pvt_to"
    nodes=$(changed_nodes $band_from $band_to $fine_from $fine_to $pvt_from $pvt_to)
    [ -n "$nodes" ] || fail "the $name step changes no code"
    {
        deck_head "$title, operating point after it" $band_to $band_to $fine_to $fine_to $pvt_to $pvt_to
        echo ".control"
        echo "op"
        # echo keeps five digits, 10 nA of the ring current, so the value goes through wrdata.
        echo "wrdata ${name}_final.txt i(vring_sense)"
        echo ".endc"
        echo ".end"
    } > ${name}_final.sp
    {
        deck_head "$title, first $FAST_STOP" $band_from $band_to $fine_from $fine_to $pvt_from $pvt_to
        echo ".control"
        echo "save i(vring_sense) $(printf 'v(%s) ' $nodes)"
        echo "tran 10p $FAST_STOP 0 100p"
        echo "echo -n > ${name}_code.meas"
        for node in $nodes; do
            echo "meas tran t_$node when v($node)=$(calc "$VDD / 2") cross=1"
            echo "echo \"$node = \$&t_$node\" >> ${name}_code.meas"
        done
        echo "wrdata ${name}_fast.wave i(vring_sense)"
        echo ".endc"
        echo ".end"
    } > ${name}_fast.sp
    {
        deck_head "$title, to $SLOW_STOP" $band_from $band_to $fine_from $fine_to $pvt_from $pvt_to
        echo ".control"
        echo "save i(vring_sense) v(xdac.tmr)"
        echo "tran 1n $SLOW_STOP 0 20n"
        echo "wrdata ${name}_slow.wave i(vring_sense) v(xdac.tmr)"
        echo ".endc"
        echo ".end"
    } > ${name}_slow.sp
done <<< "$steps"

ls *_final.sp *_fast.sp *_slow.sp | xargs -P "$JOBS" -I{} bash -c 'yt_spice {}'

commit=$(git -C "$ROOT" rev-parse --short HEAD)
[ -z "$(git -C "$ROOT" status --porcelain -- benches ip tools)" ] || commit="$commit with local changes"
while read -r name band_from band_to fine_from fine_to pvt_from pvt_to size; do
    run="dac_response $name step at $SIGNOFF_CORNER, commit $commit, $SIGNOFF_DIR, band $band_from to $band_to, fine $fine_from to $fine_to, trim $pvt_from to $pvt_to, $YT_RING_LOAD"
    start=$(awk '$2 == "=" { print $3 }' ${name}_code.meas | sort -g | head -n 1)
    [ -n "$start" ] || fail "no code edge in ${name}_code.meas"
    final=$(awk 'NR == 2 && NF == 2 { print $2 }' ${name}_final.txt)
    [ -n "$final" ] || fail "no ring current in ${name}_final.txt"
    options=(--fast ${name}_fast.wave --slow ${name}_slow.wave --col "i(vring_sense)" --start "$start"
             --final "$final" --step "$size" --run "$run")
    case $name in
        coarse|trim) at_ns=$PROBE_SETTLE_NS; options+=(--bypass "v(xdac.tmr)" --level "$(calc "$VDD / 2")") ;;
        *) at_ns=$FINE_TAIL_NS; options+=(--fit-from $FINE_FIT_FROM) ;;
    esac
    options+=(--at "${at_ns}e-9")
    "$TOOLS/dacresponse" "${options[@]}" --out "$SIGNOFF_DIR/dac_response_$name.txt" > $name.meas ||
        fail "dacresponse failed on the $name step"
    echo "# run: $run"
    awk -v prefix="dac_${name}_" -v at="$at_ns" '
        $1 == "settle_s" { printf "%ssettle_ns = %.6g\n", prefix, $3 * 1e9; next }
        $1 ~ /^(end|tail_tau|bypass_open|bypass_peak|bypass_decay)_s$/ {
            sub(/_s$/, "_us", $1); printf "%s%s = %.6g\n", prefix, $1, $3 * 1e6; next }
        $1 == "remaining_at" { printf "%sremaining_%sns = %s\n", prefix, at, $3; next }
        { print prefix $0 }' $name.meas
done <<< "$steps"
