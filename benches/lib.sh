# Shared pieces of the command benches: run folder, deck includes, supplies, clocks and codes.
# Sourced by benches/*.sh; every function writes SPICE text to stdout or runs ngspice.

set -euo pipefail

fail() {
    echo "error: $*" >&2
    exit 1
}

# run folder and tools
yt_setup() {
    ROOT=$(pwd)
    [ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set; run this bench through signoff"
    [ -n "${SIGNOFF_HEADER:-}" ] && [ -f "$SIGNOFF_HEADER" ] || fail "SIGNOFF_HEADER is missing"
    [ -n "${SIGNOFF_NETLIST:-}" ] && [ -f "$SIGNOFF_NETLIST" ] || fail "SIGNOFF_NETLIST is missing"
    TOOLS=$ROOT/build/tools
    COSIM=$ROOT/build/cosim
    CELLS=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    [ -f "$CELLS" ] || fail "kit standard cells not found at $CELLS"
    for tool in edges spur power ringfit cycles; do
        [ -x "$TOOLS/$tool" ] || fail "$TOOLS/$tool is not built; run make first"
    done
    VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
    JOBS=${YT_JOBS:-2}
    # runs shared by the benches of one sign-off run (yt_spice_shared), beside their run folders,
    # which signoff empties at the start of each run; a bench run by another keeps its caller's
    export YT_SHARED=${YT_SHARED:-$(dirname "$(dirname "$SIGNOFF_DIR")")/shared_runs}
    mkdir -p "$YT_SHARED"
    yt_wire_loads
    yt_export
    [ -n "${YT_BENCH_SHELL:-}" ] || export YT_BENCH_SHELL=$$
    trap yt_exit EXIT
    cd "$SIGNOFF_DIR"
    yt_spiceinit
}

# ngspice's settings for the run folder. A bench that another runs in its caller's folder (the model
# bench's start-up run) writes it while its caller's runs start ngspice there, so it is written only
# when it differs, and then whole under another name and renamed into place: a run that read it
# empty wrote its waves without names (doc/notes/spiceinit-race.md).
yt_spiceinit() {
    local init
    init='set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit'
    [ -f .spiceinit ] && [ "$(cat .spiceinit)" = "$init" ] && return 0
    printf '%s\n' "$init" > .spiceinit.$$
    mv -f .spiceinit.$$ .spiceinit
}

# The fixed loop figures of the logic bench and of the flow's activity run, each at the hard end of
# what the benches measure. The counter timing runs and the counter bench put the count's step 4.33
# to 5.22 sextants after entry into sampled sextant 0 and the end of the stale reads at up to 7.16, so
# the latest of each (ss) is taken: the counter clocked at sextant 4, its step 1.22 and the stale
# reads' end 3.16 after.
YT_LOGIC_OPTIONS=(--aperture-ps 134 --delay-ps 97.8 --counter-edge 4 --count-delay 1.22 --ripple-end 3.16
    --start-delay-us 2 --start-tau-us 0.5 --pn-dbc -100)

# Runs that a bench starts side by side with yt_background. It waits for each with yt_wait before
# it reads them, and a bench that exits early stops those still running, with their children. Each
# run writes its exit status to a file of its own as it ends, and yt_wait takes the status from
# there: bash forgets the status of an ended background job once a later child takes its pid, and
# on a busy machine the pids wrap within a bench, so that wait then fails a run that passed
# (doc/notes/ci-output-tail.md).
YT_BACKGROUND=()
declare -gA YT_JOB_STATUS=()
YT_JOB_COUNT=0
yt_background() {
    local file=$PWD/.yt_job_$$_$YT_JOB_COUNT
    YT_JOB_COUNT=$((YT_JOB_COUNT + 1))
    rm -f "$file"
    ( trap 'echo $? > "$file"' EXIT; "$@" ) &
    YT_BACKGROUND+=($!)
    YT_JOB_STATUS[$!]=$file
}

yt_wait() {
    local pid file=${YT_JOB_STATUS[$1]:-} status kept=()
    [ -n "$file" ] || fail "yt_wait: $1 is not a run of yt_background"
    wait "$1" 2> /dev/null || true
    if ! status=$(cat "$file" 2> /dev/null); then
        echo "error: the run $1 ended without writing its status" >&2
        status=1
    fi
    rm -f "$file"
    unset "YT_JOB_STATUS[$1]"
    for pid in "${YT_BACKGROUND[@]}"; do [ "$pid" = "$1" ] || kept+=("$pid"); done
    YT_BACKGROUND=("${kept[@]}")
    return "$status"
}

yt_stop_runs() {
    local child
    for child in $(pgrep -P "$1"); do yt_stop_runs "$child"; done
    kill "$1" 2> /dev/null || true
}

yt_exit() {
    local pid
    for pid in "${YT_BACKGROUND[@]}"; do
        # a run that has written its status has ended, and its pid may be another process's now
        [ -e "${YT_JOB_STATUS[$pid]}" ] || yt_stop_runs "$pid"
        rm -f "${YT_JOB_STATUS[$pid]}"
    done
    [ "$YT_BENCH_SHELL" != $$ ] || yt_core_minutes
}

# Core minutes of the bench: the user and system time of every process that it ran and waited for,
# printed as it exits, by the outermost bench only when one bench runs another
yt_core_minutes() {
    times > "$SIGNOFF_DIR/bench_times.txt"
    awk 'NR == 2 { t = 0
        for (i = 1; i <= 2; i++) { split($i, p, "m"); t += p[1] * 60 + p[2] }
        printf "# core time: user and system time of every process the bench waited for\nbench_core_min = %.2f\n", t / 60 }' \
        "$SIGNOFF_DIR/bench_times.txt"
}

# On a schematic run (signoff sim --schematic) the netlist holds yt_osc as drawn in ip/yt_osc.spice
# with no wires, so the run gets a copy with the estimated wire loads of ip/yt_osc_wires.spice
# included inside the cell. An extracted yt_osc carries its own wires and is left as it is.
yt_wire_loads() {
    local wired=$SIGNOFF_DIR/cells_wires.spice
    grep -q '^\.subckt yt_osc ' "$SIGNOFF_NETLIST" || return 0
    # a bench run by another bench inherits the copy
    grep -q '^\.include .*/ip/yt_osc_wires\.spice$' "$SIGNOFF_NETLIST" && return 0
    if diff -q <(yt_cell_lines < "$SIGNOFF_NETLIST") <(yt_cell_lines < "$ROOT/ip/yt_osc.spice") > /dev/null; then
        awk -v wires="$ROOT/ip/yt_osc_wires.spice" '/^\.ends yt_osc/ { print ".include " wires } { print }' \
            "$SIGNOFF_NETLIST" > "$wired"
        grep -q "^\.include $ROOT/ip/yt_osc_wires.spice" "$wired" || fail "no end line for yt_osc in $SIGNOFF_NETLIST"
        export SIGNOFF_NETLIST=$wired
        echo "wire_loads_added = 1"
    elif ! grep -q '^\* yt_osc, extracted' "$SIGNOFF_NETLIST"; then
        fail "yt_osc in $SIGNOFF_NETLIST is neither ip/yt_osc.spice nor an extraction"
    fi
}

# the element lines of yt_osc, without comments
yt_cell_lines() {
    awk '/^\.subckt yt_osc /, /^\.ends/' | grep -v -e '^\*' -e '^[[:space:]]*$' | sed -e 's/[[:space:]]*\$.*//'
}

# models, leaf cells, top level and kit cells; KLU runs these transients about 1.6 times faster.
# A bench whose netlist holds only some blocks names a file with the others in YT_BLOCKS.
yt_includes() {
    cat <<DECK
.options klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
DECK
    [ -z "${YT_BLOCKS:-}" ] || echo ".include $YT_BLOCKS"
    cat <<DECK
.include $ROOT/ip/analog.spice
.include $CELLS
DECK
}

# One ngspice batch run; a log with an error voids the run. It runs at the niceness YT_NICE
# (default 5), so that the loop bench's longest runs, at 0, keep their cores while the sign-off's
# other jobs share the rest. Each run first takes one of YT_SPICE_SLOTS slots on the machine and
# holds it while ngspice runs: an ngspice run of the IP takes 0.5 to 0.85 GB, almost all of it the
# kit's device data (ci-memory.md), so the default of one slot for each 0.9 GB of the machine's
# memory beyond 4 GB keeps the sign-off's benches side by side out of the kernel's memory killer.
# A run that a signal stopped (9 from that killer) says so, with the memory left at that moment.
yt_spice() {
    local deck=$1 log=${1%.sp}.log slot slot_fd status=0
    yt_spice_slot
    nice -n "${YT_NICE:-5}" ngspice -b "$deck" > "$log" 2>&1 || status=$?
    exec {slot_fd}>&-
    if [ $status -gt 128 ]; then
        tail -n 5 "$log" >&2
        fail "ngspice was stopped by signal $((status - 128)) on $deck; $(yt_memory_state)"
    elif [ $status != 0 ]; then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $deck"
    fi
    if grep -q -E "^Error|Simulation interrupted|Timestep too small|singular matrix|could not find" "$log"; then
        grep -E "^Error|Simulation interrupted|Timestep too small|singular matrix|could not find" "$log" | head -5 >&2
        fail "ngspice reported an error in $deck"
    fi
}

# Takes a free slot for yt_spice into slot_fd, waiting while every slot is taken or the machine
# lacks the memory for another run; the lock goes with the descriptor, so a run that dies frees its
# slot.
yt_spice_slot() {
    local dir=${TMPDIR:-/tmp}/yamtick_ngspice_slots count=${YT_SPICE_SLOTS:-}
    [ -n "$count" ] || count=$(awk '/^MemTotal:/ { n = int(($2 / 1048576 - 4) / 0.9); print (n < 2 ? 2 : n) }' /proc/meminfo)
    mkdir -p "$dir"
    while true; do
        if yt_memory_room; then
            for slot in $(seq 1 "$count"); do
                exec {slot_fd}> "$dir/$slot"
                flock -n "$slot_fd" && return 0
                exec {slot_fd}>&-
            done
        fi
        sleep 2
    done
}

# Room for one more ngspice run: at least YT_SPICE_FREE_MB (default 1500, about two runs of the IP)
# of available memory, or no ngspice run on the machine, so that a machine that is short of memory
# for other reasons (the flow's router, a second sign-off run) runs one at a time instead of none.
# The slots bound the runs by the memory that the machine has, and this by the memory still free.
yt_memory_room() {
    pgrep -x ngspice > /dev/null || return 0
    [ "$(yt_available_mb)" -ge "${YT_SPICE_FREE_MB:-1500}" ]
}

# the machine's available memory in whole MB
yt_available_mb() {
    awk '/^MemAvailable:/ { print int($2 / 1024) }' /proc/meminfo
}

# the machine's available memory and its ngspice runs, for a message
yt_memory_state() {
    echo "$(yt_available_mb) MB available, $(pgrep -c -x ngspice || true) ngspice runs"
}

# The key of a run: the .spiceinit and the deck, each .include line replaced by the included
# file's content without its comment lines (signoff's copies of the netlist for each bench differ
# only in their first comment line), and the deck's own comment lines left out. The files that
# those files include in turn are the kit's and the project's, which do not change within a run.
yt_run_key() {
    local line file
    [ -f .spiceinit ] || fail "no .spiceinit beside $1"
    {
        cat .spiceinit
        while IFS= read -r line; do
            case $line in
                '*'*) ;;
                .include\ *)
                    file=${line#.include }
                    [ -f "$file" ] || fail "$1 includes $file, which is missing"
                    echo ".include $(grep -v '^\*' "$file" | md5sum | cut -d' ' -f1)" ;;
                *) printf '%s\n' "$line" ;;
            esac
        done < "$1"
    } | md5sum | cut -d' ' -f1
}

# yt_spice for a deck that other benches of the same sign-off run may run too, at the same corner
# and codes: the first to take the run's key runs it and keeps its log and the output files named
# after the deck, and any other waits for it and copies them, with a line in NAME.shared naming
# the folder that ran it. A run that failed keeps nothing, so the next bench runs it again.
yt_spice_shared() {
    local deck=$1 store
    shift
    store=$YT_SHARED/$(yt_run_key "$deck") || exit 1
    mkdir -p "$store"
    (
        flock 9
        if [ -f "$store/done" ]; then
            for file in "${deck%.sp}.log" "$@"; do cp "$store/$file" "$file" || exit 1; done
            echo "run by $(cat "$store/source")" > "${deck%.sp}.shared"
        else
            yt_spice "$deck"
            for file in "${deck%.sp}.log" "$@"; do cp "$file" "$store/" || exit 1; done
            pwd > "$store/source"
            touch "$store/done"
        fi
    ) 9> "$store/lock" || exit 1
}

# A bench whose whole run another bench of the same sign-off run repeats at the same corner (the
# model bench runs the pn bench), called right after yt_setup with the bench's name: the first of
# the two to take the key runs the bench's body and keeps what it printed, and the other waits for
# it and prints that, after a comment naming the folder that ran it. The key is the bench's name,
# the corner's settings, the .spiceinit, the models and the netlist without its comment lines.
yt_bench_shared() {
    local name=$1 store
    [ -z "${YT_SHARED_BODY:-}" ] || return 0
    store=$YT_SHARED/${name}_$( {
        echo "$name"
        cat .spiceinit
        env | grep '^SIGNOFF_' | grep -v -E '^SIGNOFF_(DIR|HEADER|NETLIST)=' | sort
        grep -v '^\*' "$SIGNOFF_HEADER"
        grep -v '^\*' "$SIGNOFF_NETLIST"
    } | md5sum | cut -d' ' -f1)
    mkdir -p "$store"
    exec 9> "$store/lock"
    flock 9
    if [ -f "$store/done" ]; then
        echo "# the figures of the run in $(cat "$store/source")"
    else
        if ! (cd "$ROOT" && YT_SHARED_BODY=1 "benches/$name.sh") > "$store/stdout.part"; then
            cat "$store/stdout.part"
            exit 1
        fi
        mv "$store/stdout.part" "$store/stdout"
        pwd > "$store/source"
        touch "$store/done"
    fi
    cat "$store/stdout"
    exit 0
}

# Static enables and codes, decoded by the fixture's code file, at the PVT trim in PVT. A fifth
# argument of 1 enables the counter only after the operating point.
yt_levels() {
    echo ".param band=$1 fine=$2 pvt=${PVT:?PVT is not set} dac_en=${3:-1} count_en=${4:-0} count_late=${5:-0}"
    echo ".include $ROOT/benches/codes.spice"
}

# arithmetic on numbers in any notation that ngspice prints
calc() {
    awk "BEGIN { printf \"%.10g\\n\", ($*) }"
}

# read "name = value" from a file
yt_value() {
    local file=$1 name=$2 value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$file") \
        || fail "no $name in $file"
    echo "$value"
}

# Supplies, reference clock, enable and code drivers, IP and mixer load; the optional argument
# delays the reference clock, and YT_VDDA_SHIFT and YT_VDDB_SHIFT move those supplies (V)
yt_fixture() {
    echo ".param ref_delay=${1:-0} vdda_shift=${YT_VDDA_SHIFT:-0} vddb_shift=${YT_VDDB_SHIFT:-0}"
    echo ".include $ROOT/benches/clock.spice"
    echo ".include $ROOT/benches/fixture.spice"
}

# Starting value of vring for a band, from the extracted ring's tuning curve (1.15 V at band 0,
# 1.26 V at band 16 and 1.35 V at band 31 at tt, 1.30 V at band 18 at ss, 1.24 V at band 14 at
# ff; ring and loop benches), within 21 mV at the bands that hold 920 MHz. The stacked fine cells
# have internal nodes that settle in microseconds, so every transient must start with vring near
# its operating point rather than where the operating point of a stopped ring puts it. A start
# 73 mV high left a ring point 0.16 % fast at 16 to 26 ns (doc/notes/ring-point-start.md).
yt_vring_estimate() {
    awk -v b="$1" 'BEGIN { printf "%.3f", 1.16 + 0.0068 * b }'
}

# One transient of the whole IP at a static code and the trim in PVT, with vring started at the
# optional third argument; prints "band fine vring freq". It stops short of a reference edge,
# because ngspice aborts a transient whose stop time falls on a source's corner. A point already
# run in this folder is printed again without a rerun. YT_COUNT=1 runs it with the counter on, and
# YT_VDDA_SHIFT or YT_VDDB_SHIFT with a supply moved; each names its point apart. The counter is
# enabled after the operating point (count_late of benches/codes.spice), because with it enabled
# the operating point at ff found no solution (doc/notes/count-point-op.md).
yt_ring_point() {
    local band=$1 fine=$2 start=${3:-$(yt_vring_estimate "$1")} name=ring_p${PVT:?PVT is not set}_b${1}_f${2}
    [ "${YT_COUNT:-0}" = 0 ] || name=${name}_count
    [ "${YT_VDDA_SHIFT:-0}" = 0 ] || name=${name}_vdda${YT_VDDA_SHIFT}
    [ "${YT_VDDB_SHIFT:-0}" = 0 ] || name=${name}_vddb${YT_VDDB_SHIFT}
    if [ ! -s $name.freq ]; then
        {
            echo "* ring at band $band fine $fine, trim $PVT"
            yt_includes
            yt_fixture
            yt_levels "$band" "$fine" 1 "${YT_COUNT:-0}" "${YT_COUNT:-0}"
            cat <<DECK
.ic v(xana.xosc.n1)=0 v(vring)=$start
.control
save v(lo) v(vring)
tran 5p 26n 0 20p
meas tran vring_avg avg v(vring) from=16n to=26n
echo "vring_v = \$&vring_avg" > $name.meas
wrdata $name.wave v(lo)
.endc
.end
DECK
        } > $name.sp
        yt_spice_shared $name.sp $name.meas $name.wave
        "$TOOLS/edges" $name.wave --col "v(lo)" --level $(calc "$VDD / 2") --from 16e-9 --to 26e-9 > $name.freq.part
        mv $name.freq.part $name.freq
    fi
    echo "$band $fine $(yt_value $name.meas vring_v) $(yt_value $name.freq freq_hz)"
}

# Frequency of a ring point with the settings given as NAME=VALUE arguments (YT_COUNT,
# YT_VDDA_SHIFT, YT_VDDB_SHIFT) against the same point without them, in ppm
yt_ring_shift_ppm() {
    local band=$1 fine=$2 base moved
    shift 2
    base=$(yt_ring_point "$band" "$fine" | awk '{ print $4 }')
    moved=$(env "$@" bash -c 'yt_ring_point "$0" "$1"' "$band" "$fine" | awk '{ print $4 }')
    calc "($moved / $base - 1) * 1e6"
}

# ring points "band fine" on stdin, run $JOBS at a time; prints "band fine vring freq" sorted
yt_ring_points() {
    xargs -P "$JOBS" -n 2 bash -c 'yt_ring_point "$0" "$1"' | sort -n -k1,1 -k2,2
}

# The trim that the sequencer's walk keeps, from a file of "trim value" lines for trims in order,
# the value rising with the trim: the first trim above the target, or the one below it where that
# lies nearer (0 when trim 0 is already above, 7 when no trim is).
yt_nearest_trim() {
    awk -v t="$2" '{ f[$1] = $2 }
        END { for (k = 0; k <= 7; k++) if ((k in f) && f[k] > t) break
              if (k > 7) { print 7; exit }
              if (k == 0) { print 0; exit }
              print (f[k] - t < t - f[k - 1] ? k : k - 1) }' "$1"
}

# The PVT trim that the sequencer chooses for a target. The sequencer walks band 15 at mid-scale
# from trim 2 up or down until the ring crosses the target and keeps the nearer of the last two
# trims. The ring's frequency rises with the trim, so the pair where it crosses is found here from
# trims 3 and 4 outwards, which gives the same choice with fewer ring points. Sets and exports
# PVT, and writes pvt_walk.txt ("pvt freq" for each trim run).
yt_choose_pvt() {
    local target=$1 low=3 high=4 pvt
    : > pvt_walk.txt
    while true; do
        printf '%s\n' $low $high | xargs -P "$JOBS" -n 1 bash -c 'PVT=$0 yt_ring_point 15 512 > /dev/null'
        for pvt in $low $high; do
            grep -q "^$pvt " pvt_walk.txt ||
                echo "$pvt $(PVT=$pvt yt_ring_point 15 512 | awk '{ print $4 }')" >> pvt_walk.txt
        done
        sort -n -o pvt_walk.txt pvt_walk.txt
        if [ "$(awk -v k=$low -v t="$target" '$1 == k { print ($2 > t) }' pvt_walk.txt)" = 1 ] && [ $low -gt 0 ]; then
            high=$low; low=$((low - 1))
        elif [ "$(awk -v k=$high -v t="$target" '$1 == k { print ($2 <= t) }' pvt_walk.txt)" = 1 ] && [ $high -lt 7 ]; then
            low=$high; high=$((high + 1))
        else
            break
        fi
    done
    PVT=$(yt_nearest_trim pvt_walk.txt "$target")
    export PVT
}

# Band and fine code for a target frequency, in rounds of ring points run side by side: mid-scale
# at bands 0, 10, 21 and 31, interpolated to the band whose mid-scale should lie nearest the
# target; the fine ends and mid-scale of that band (of its neighbour when the target lies outside
# it), interpolated through the three; then the code's own point and at most one secant step.
# Sets BAND, FINE and FREQ, and PVT by yt_choose_pvt unless it is set.
yt_find_codes() {
    local target=$1 code step f row
    [ -n "${PVT:-}" ] || yt_choose_pvt "$target"
    printf '%s\n' "0 512" "10 512" "21 512" "31 512" | yt_ring_points > search_bands.txt
    BAND=$(awk -v t="$target" '{ b[NR] = $1; f[NR] = $4 }
        END { if (t <= f[1]) { print 0; exit } if (t >= f[NR]) { print 31; exit }
              for (k = 2; k <= NR; k++) if (t <= f[k]) break
              x = b[k - 1] + (b[k] - b[k - 1]) * (t - f[k - 1]) / (f[k] - f[k - 1]); print int(x + 0.5) }' \
        search_bands.txt)
    for step in 1 2 3; do
        printf '%s\n' "$BAND 0" "$BAND 512" "$BAND 1023" | yt_ring_points > search_fine.txt
        row=$(awk -v t="$target" 'NR == 1 && t < $4 { print "below" } NR == 3 && t > $4 { print "above" }' search_fine.txt)
        if [ "$row" = below ] && [ "$BAND" -gt 0 ]; then BAND=$((BAND - 1))
        elif [ "$row" = above ] && [ "$BAND" -lt 31 ]; then BAND=$((BAND + 1))
        else break
        fi
    done
    # quadratic through the fine ends and mid-scale, solved for the code by bisection
    code=$(awk -v t="$target" '{ c[NR] = $2; f[NR] = $4 }
        function q(x) { return f[1] * (x - c[2]) * (x - c[3]) / ((c[1] - c[2]) * (c[1] - c[3])) \
                             + f[2] * (x - c[1]) * (x - c[3]) / ((c[2] - c[1]) * (c[2] - c[3])) \
                             + f[3] * (x - c[1]) * (x - c[2]) / ((c[3] - c[1]) * (c[3] - c[2])) }
        END { lo = 0; hi = 1023; for (i = 0; i < 40; i++) { m = (lo + hi) / 2; if (q(m) < t) lo = m; else hi = m }
              print int((lo + hi) / 2 + 0.5) }' search_fine.txt)
    f=$(yt_ring_point $BAND $code | awk '{ print $4 }')
    # one secant step from the measured point, on the band's mean gain
    step=$(awk -v t="$target" -v f="$f" 'NR == 1 { a = $4 } NR == 3 { b = $4 }
        END { s = (t - f) * 1023 / (b - a); print (s < 0 ? -int(-s + 0.5) : int(s + 0.5)) }' search_fine.txt)
    if [ "$step" != 0 ]; then
        code=$(( code + step )); [ $code -lt 0 ] && code=0; [ $code -gt 1023 ] && code=1023
        f=$(yt_ring_point $BAND $code | awk '{ print $4 }')
    fi
    FINE=$code
    FREQ=$f
}

# Loop logic cosimulated by d_cosim: inputs through adc_bridges from the IP's nets, outputs through
# dac_bridges onto the code and trim levels d*, the counter enable and probe nodes p*.
# Arguments: ratio word, preset mode (1 acquire, 2 track), preset band, preset fine code, preset
# trim code, and "ring" when the logic is closed around the behavioural ring, whose sextant clock is
# the digital node sextant_clock, in place of the samplers and counter. Without the ring, three more
# arguments (register address, data word, reference cycle) make one register write on that cycle's
# ref edge.
yt_logic_cosim() {
    local ratio=$1 mode=$2 band=$3 fine=$4 pvt=$5 model=${6:-} address=${7:-} data=${8:-} cycle=${9:-}
    local i word cfg="" bus="" strobe="" preset="" half library inputs bridged
    half=$(calc "$VDD / 2")
    if [ "$model" = ring ]; then
        [ -z "$address" ] || fail "no register writes in the run with the behavioural ring"
        library=$COSIM/yt_settling_cosim.so
        bridged="rst_level ref logic_high logic_low"
        inputs="lrst lref sextant_clock"
    else
        library=$COSIM/yt_logic_cosim.so
        bridged="rst_level ref state2 state1 state0 count4 count3 count2 count1 count0 logic_high logic_low"
        inputs="lrst lref ls2 ls1 ls0 lc4 lc3 lc2 lc1 lc0"
        # bus = {write, reg_addr[3:0], reg_wdata[15:0]}, MSB first, idle unless a write is asked for
        if [ -n "$address" ]; then
            [ -n "$data" ] && [ -n "$cycle" ] || fail "a register write takes an address, a word and a cycle"
            bridged="write_level $bridged"
            strobe="lwrite "
            bus=" lwrite"
        else
            bus=" d0"
        fi
        word=$(( (${address:-0} << 16) | ${data:-0} ))
        for i in $(seq 19 -1 0); do bus+=" d$(( (word >> i) & 1 ))"; done
    fi
    [ -f "$library" ] || fail "$library is not built; run make first"
    # cfg = {ratio[12:0], preset_en, preset_mode[1:0], preset_coarse[4:0], preset_fine[9:0]}, MSB first
    word=$(( (ratio << 18) | (1 << 17) | (mode << 15) | (band << 10) | fine ))
    for i in $(seq 30 -1 0); do cfg+=" d$(( (word >> i) & 1 ))"; done
    # din ends in the preset trim, MSB first
    for i in 2 1 0; do preset+=" d$(( (pvt >> i) & 1 ))"; done
    echo "* loop logic"
    echo "Vrst rst_level 0 PULSE(0 {vdd} 10n 150p 150p 1 2)"
    # The write strobe spans exactly one ref edge, from half a period before it to half a period after.
    if [ -n "$address" ]; then
        echo "Vwrite write_level 0 PULSE(0 {vdd} {ref_delay + $(calc "($cycle - 0.5) * 25")n} 150p 150p 24.7n 1)"
    fi
    cat <<DECK
Vlogic_high logic_high 0 {vdd}
Vlogic_low logic_low 0 0
Alogic_in [$bridged]
+ [$strobe$(echo "$inputs" | sed 's/ sextant_clock//') d1 d0] logic_in
.model logic_in adc_bridge in_low=$half in_high=$half rise_delay=10p fall_delay=10p
Alogic [$inputs$preset$cfg$bus]
DECK
    echo -n "+ [opvt2 opvt1 opvt0 oupdate olocked ocount_en oring_en obias_en omode2 omode1 omode0"
    for i in $(seq 9 -1 0); do echo -n " ofine$i"; done
    for i in $(seq 4 -1 0); do echo -n " olsb$i"; done
    for i in $(seq 4 -1 0); do echo -n " ocoarse$i"; done
    echo
    echo -n "+ "
    for i in $(seq 30 -1 0); do echo -n " otherm$i"; done
    echo " ] logic"
    echo ".model logic d_cosim simulation=\"$library\""
    echo -n "Alogic_out [ocount_en olocked oupdate"
    for i in $(seq 0 4); do echo -n " ocoarse$i"; done
    for i in $(seq 0 30); do echo -n " otherm$i"; done
    for i in $(seq 0 4); do echo -n " olsb$i"; done
    for i in $(seq 0 9); do echo -n " ofine$i"; done
    for i in $(seq 0 2); do echo -n " opvt$i"; done
    echo "]"
    echo -n "+ [den_count plocked pupdate"
    for i in $(seq 0 4); do echo -n " bcoarse$i"; done
    for i in $(seq 0 30); do echo -n " btherm$i"; done
    for i in $(seq 0 4); do echo -n " blsb$i"; done
    for i in $(seq 0 9); do echo -n " pfine$i"; done
    for i in $(seq 0 2); do echo -n " bpvt$i"; done
    echo "] logic_out"
    echo ".model logic_out dac_bridge out_low=0 out_high=$VDD out_undef=$half t_rise=100p t_fall=100p"
    # The logic loads the preset codes on the ref edges in reset, but d_cosim holds every output
    # at zero until its first step, about 1 ns in, and so misses the ref edge at time zero. The
    # codes therefore take the preset levels until 30 ns, past the logic's load at the 25 ns edge.
    echo "* codes in reset"
    for i in $(seq 0 4); do
        echo "Bcoarse$i dcoarse$i 0 V = time < 30n ? $(( (band >> i) & 1 )) * $VDD : v(bcoarse$i)"
    done
    for i in $(seq 0 30); do
        echo "Btherm$i dtherm$i 0 V = time < 30n ? $(( (fine >> 5) > i )) * $VDD : v(btherm$i)"
    done
    for i in $(seq 0 4); do
        echo "Blsb$i dlsb$i 0 V = time < 30n ? $(( (fine >> i) & 1 )) * $VDD : v(blsb$i)"
    done
    for i in $(seq 0 2); do
        echo "Bpvt$i dpvt$i 0 V = time < 30n ? $(( (pvt >> i) & 1 )) * $VDD : v(bpvt$i)"
    done
    echo "Vden_bias den_bias 0 {vdd}"
    echo "Vden_dac den_dac 0 {vdd}"
}

# Bias and DAC alone with vring held by Vhold, the code levels on nodes d* driving kit buffers,
# at the trim in PVT
yt_dac_deck() {
    yt_includes_dac
    echo ".param pvt=${PVT:?PVT is not set}"
    echo ".include $ROOT/benches/dac_fixture.spice"
    echo "Vden_bias den_bias 0 {vdd}"
    echo "Vden_dac den_dac 0 {vdd}"
    echo "Vhold vring 0 1.4"
}

# models, leaf cells and kit cells for the decks of bias and DAC alone
yt_includes_dac() {
    cat <<DECK
.options klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CELLS
DECK
}

yt_level() {
    if [ "$1" = 1 ]; then echo "$VDD"; else echo 0; fi
}

# DAC step responses at a band and fine code into the given ring load, run by
# benches/dac_response.sh in the folder dac_response; prints its figures into dac_response.meas.
# yt_dac_tables then sets dac_tables to the loop model's options for the four tables.
yt_dac_response() {
    mkdir -p dac_response
    (cd "$ROOT" && SIGNOFF_DIR="$SIGNOFF_DIR/dac_response" YT_RING_LOAD="$3" benches/dac_response.sh "$1" "$2") \
        > dac_response.meas 2> dac_response.err || fail "the DAC response runs failed: $(tail -n 1 dac_response.err)"
}

yt_dac_tables() {
    local kind
    dac_tables=()
    for kind in fine-small fine-large coarse trim; do
        [ -s "dac_response/dac_response_${kind#fine-}.txt" ] || fail "no DAC response table for the ${kind#fine-} step"
        dac_tables+=("--dac-$kind" "dac_response/dac_response_${kind#fine-}.txt")
    done
}

# The ring points "band fine vring freq" on stdin, printed as "band fine current vring freq" with
# the DAC current of yt_dac_points; the argument names its files.
yt_join_currents() {
    local name=${1:-joined}
    cat > $name.points
    awk '{ print $1, $2, $3 }' $name.points > $name.in
    yt_dac_points $name.in ${name}_dac > $name.currents
    paste $name.currents $name.points |
        awk '$1 == $4 && $2 == $5 { print $1, $2, $3, $6, $7; next } { exit 1 }' > $name.out ||
        fail "DAC currents and ring points do not line up in $name"
    [ "$(wc -l < $name.out)" -eq "$(wc -l < $name.points)" ] || fail "$name: fewer currents than ring points"
    cat $name.out
}

# The whole IP on transistors with the logic cosimulated, started at the given codes with the ring
# running and vring near its operating point; the caller adds the control section.
# Arguments: title, ratio word, preset mode, band, fine code, and optionally the starting vring,
# the reference clock's delay and one register write (address, word, reference cycle).
yt_whole_ip_deck() {
    echo "* $1"
    yt_includes
    yt_fixture "${7:-0}"
    yt_logic_cosim "$2" "$3" "$4" "$5" "$PVT" "" "${8:-}" "${9:-}" "${10:-}"
    echo ".ic v(xana.xosc.n1)=0 v(vring)=${6:-$(yt_vring_estimate "$4")}"
}

# Sampling apertures of the ref edges in a wave: the instants where each sampler gate starts to turn
# off (refn 90 % falling, refp 10 % rising) and is off (refn 10 % falling, refp 90 % rising), into
# starts_refn.txt, starts_refp.txt, ends_refn.txt and ends_refp.txt with their .meas files.
# Arguments: wave, window start, and the window ends of the starts and of the ends.
# The oscillator's instance path is xana.xosc, or the fifth argument.
yt_aperture_edges() {
    local wave=$1 from=$2 starts_to=$3 ends_to=$4 osc=${5:-xana.xosc} high low
    high=$(calc "0.9 * $VDD")
    low=$(calc "0.1 * $VDD")
    yt_edge_file "$wave" starts_refn "v($osc.refn)" "$high" "$from" "$starts_to" --falling
    yt_edge_file "$wave" starts_refp "v($osc.refp)" "$low" "$from" "$starts_to"
    yt_edge_file "$wave" ends_refn "v($osc.refn)" "$low" "$from" "$ends_to" --falling
    yt_edge_file "$wave" ends_refp "v($osc.refp)" "$high" "$from" "$ends_to"
}

# crossings of a column through a level into NAME.txt and NAME.meas, for yt_aperture_edges
yt_edge_file() {
    "$TOOLS/edges" "$1" --col "$3" --level "$4" --from "$5" --to "$6" ${7:-} --out "$2.txt" > "$2.meas" ||
        fail "no $3 edges through $4 V in $1"
}

# Sampler aperture in ps at the ref edge of 25 ns: from the first gate leaving its rail to the last
# one reaching the other. The edges tool wants two edges, so the window takes the ref edge at time
# zero too and the 25 ns one is the last.
yt_aperture_ps() {
    local refn_start refp_start refn_end refp_end
    yt_aperture_edges "$1" 0 26e-9 26e-9
    refn_start=$(yt_value starts_refn.meas t_last_s)
    refp_start=$(yt_value starts_refp.meas t_last_s)
    refn_end=$(yt_value ends_refn.meas t_last_s)
    refp_end=$(yt_value ends_refp.meas t_last_s)
    calc "1e12 * (($refn_end > $refp_end ? $refn_end : $refp_end) - ($refn_start < $refp_start ? $refn_start : $refp_start))"
}

# The ring's current and vring at a target frequency, linear in frequency between the two nearest
# of the "current vring freq" rows on stdin that lie either side of it; prints "current vring freq"
yt_current_at() {
    sort -g -k3,3 | awk -v t="$1" '{ i[NR] = $1; v[NR] = $2; f[NR] = $3 }
        END { for (k = 2; k <= NR; k++) if (f[k - 1] <= t && t <= f[k]) break
              if (k > NR) exit 1
              x = (t - f[k - 1]) / (f[k] - f[k - 1])
              printf "%.6g %.5g %.6g\n", i[k - 1] + x * (i[k] - i[k - 1]), v[k - 1] + x * (v[k] - v[k - 1]), t }' ||
        fail "no ring points either side of $1 Hz"
}

# Counter timing at one ring current (benches/counter_timing.spice): the oscillator, counter and
# buffer with vring fed by the current in the first argument and started at the vring in the
# second, ref at 4 1/15 periods of the frequency in the third, so that 64 ref edges from 20 ns walk
# the sampled position through the counter's pattern in steps of 0.4 sextant. Runs in the folder
# counter_timing, so that other runs may go beside it, and copies its counter_timing.meas (the
# cycles figures) here; yt_counter_options then reads the loop model's counter options from it.
yt_counter_timing() {
    [ "$#" -eq 3 ] || fail "yt_counter_timing takes a current, a vring and a frequency"
    local current=$1 vring=$2 freq=$3 edges=64 period stop
    period=$(awk -v f="$freq" 'BEGIN { printf "%.4e", (4 + 1 / 15) / f }')
    stop=$(awk -v p="$period" -v n="$edges" 'BEGIN { printf "%.4e", 20e-9 + (n + 0.6) * p }')
    mkdir -p counter_timing
    cp .spiceinit counter_timing/
    (
        cd counter_timing
        {
            echo "* counter timing with the ring at $current A"
            yt_includes
            echo ".param ref_delay=0 i_ring=$current ref_period=$period stop_time=$stop"
            echo ".include $ROOT/benches/clock.spice"
            echo ".ic v(xosc.n1)=0 v(vring)=$vring"
            cat "$ROOT/benches/counter_timing.spice"
        } > counter_timing.sp
        yt_spice counter_timing.sp
        yt_aperture_edges counter_timing.wave 20e-9 "$(calc "$stop - $period")" "$(calc "$stop - $period")" xosc
        "$TOOLS/cycles" counter_timing.wave --ref starts_refn.txt,starts_refp.txt --ref-end ends_refn.txt,ends_refp.txt \
            --level "$(calc "$VDD / 2")" --delay 2e-9 \
            --ring "v(xosc.sample3),v(xosc.sample2),v(xosc.sample1)" --state "v(state2),v(state1),v(state0)" \
            --hold "v(xosc.hold3),v(xosc.hold2),v(xosc.hold1)" \
            --count "v(count4),v(count3),v(count2),v(count1),v(count0)" --out counter_timing.txt > counter_timing.meas ||
            fail "the counter timing run could not be read: $(tail -n 1 counter_timing.meas)"
        "$TOOLS/edges" counter_timing.wave --col "v(lo)" --level "$(calc "$VDD / 2")" --from 20e-9 --to "$stop" \
            > counter_timing_lo.meas
        echo "counter_ring_hz = $(yt_value counter_timing_lo.meas freq_hz)" >> counter_timing.meas
    ) || exit 1
    cp counter_timing/counter_timing.meas .
}

# The loop model's counter options from counter_timing.meas, into counter_options: the counter's
# clocking edge a whole sextant before the measured step, the count delay to the step and the
# ripple end, both after that edge.
yt_counter_options() {
    local step ripple
    step=$(yt_value counter_timing.meas count_step)
    ripple=$(yt_value counter_timing.meas ripple_end)
    counter_options=($(awk -v s="$step" -v r="$ripple" 'BEGIN { w = int(s)
        printf "--counter-edge %d --count-delay %.3f --ripple-end %.3f\n", (w + 5) % 6, s - w + 1, s - w + 1 + r - s }'))
}

# Samplers' tracking lag in ps, the largest of the three, from a wave that holds the sample and
# hold nodes of every sampler. Hold crossings before 5 ns are left out, because the deck's start
# leaves the samplers tracking for the first few hundred ps of a ref edge at time zero while the
# taps still settle from their initial conditions.
yt_hold_lag_ps() {
    "$TOOLS/cycles" "$1" --lag-only --level "$(calc "$VDD / 2")" --from 5e-9 \
        --ring "v(xana.xosc.sample3),v(xana.xosc.sample2),v(xana.xosc.sample1)" \
        --hold "v(xana.xosc.hold3),v(xana.xosc.hold2),v(xana.xosc.hold1)" > "${1%.*}_lag.meas" ||
        fail "no tracking lag from $1"
    yt_value "${1%.*}_lag.meas" tracking_lag_ps
}

# The ring's current against vring, I = ring_a * (vring - ring_vt)^ring_b, least squares on the
# logarithm through the "vring_v current_a" rows of a file at every ring_vt from 0 to 5 mV below
# the lowest vring in 1 mV steps. Prints "ring_a=A ring_vt=V ring_b=B" as the bias and DAC decks
# take it, and writes the fit and its rms error in percent of the current to FILE.fit. Points of
# one or two bands span too little vring to pin ring_vt, and an exponent under 1 then left the
# DAC decks without an operating point at ss, so only fits with ring_b of 1 or more are taken.
yt_ring_load_fit() {
    local file=$1
    awk 'BEGIN { n = 0 }
        NF != 2 || $1 + 0 <= 0 || $2 + 0 <= 0 { bad = 1; exit }
        { v[n] = $1 + 0; i[n] = $2 + 0; n++ }
        function fit(vt,    k, x, y, sx, sy, sxx, sxy, e, sum) {
            sx = sy = sxx = sxy = 0
            for (k = 0; k < n; k++) {
                x = log(v[k] - vt); y = log(i[k])
                sx += x; sy += y; sxx += x * x; sxy += x * y
            }
            fb = (n * sxy - sx * sy) / (n * sxx - sx * sx)
            fa = exp((sy - fb * sx) / n)
            sum = 0
            for (k = 0; k < n; k++) { e = fa * (v[k] - vt) ^ fb / i[k] - 1; sum += e * e }
            return sqrt(sum / n)
        }
        END {
            if (bad || n < 4) exit 1
            low = v[0]; for (k = 1; k < n; k++) if (v[k] < low) low = v[k]
            best = -1
            for (vt = 0; vt <= low - 0.005; vt += 0.001) {
                err = fit(vt)
                if (fb >= 1 && (best < 0 || err < best)) { best = err; a = fa; b = fb; t = vt }
            }
            if (best < 0) exit 1
            printf "ring_a=%.6g ring_vt=%.4g ring_b=%.5g\n", a, t, b
            printf "ring_load_a = %.6g\nring_load_vt_v = %.4g\nring_load_b = %.5g\n", a, t, b > FILENAME ".fit"
            printf "ring_load_rms_err_pct = %.4g\nring_load_points = %d\n", 100 * best, n > FILENAME ".fit"
        }' "$file" || fail "$file holds no ring load to fit: four or more rows of positive vring_v and current_a"
}

# The ring's vring decoupling capacitor in yt_osc of the netlist, as its width and length for the
# bias and DAC decks
yt_vring_decap() {
    awk '/^\.subckt yt_osc /, /^\.ends/' "$SIGNOFF_NETLIST" |
        awk 'tolower($0) ~ /^x.* vring vss sky130_fd_pr__cap_mim/ {
                for (k = 1; k <= NF; k++) { if ($k ~ /^w=/) w = substr($k, 3); if ($k ~ /^l=/) l = substr($k, 3) }
                n++ }
            END { if (n != 1 || w == "" || l == "") exit 1; printf "decap_w=%s decap_l=%s\n", w, l }' ||
        fail "no single vring capacitor with its w and l in yt_osc of $SIGNOFF_NETLIST"
}

# functions and settings for the ring points that xargs runs in parallel shells
yt_export() {
    export -f fail calc yt_value yt_spice yt_spice_slot yt_memory_room yt_available_mb yt_memory_state yt_run_key yt_spice_shared yt_includes yt_fixture yt_levels yt_vring_estimate yt_ring_point yt_level
    export ROOT TOOLS CELLS VDD JOBS SIGNOFF_HEADER SIGNOFF_NETLIST YT_BLOCKS PVT
}

# Operating point of bias and DAC at a band's mid-code with vring held (benches/dac_sweep_fixture.spice),
# from guesses taken at tt; writes NAME_op.meas with the voltages that start later points.
YT_DAC_GUESSES="vbp xbias.vbn xbias.vbc xbias.vd xbias.vr xbias.st xdac.vdiv xdac.vgdiv xdac.holdout xdac.holdtail xdac.holdbn xdac.divbn xdac.divm xdac.tm16"
yt_dac_guesses() {
    local band=$1 vring=$2 name=$3 node
    {
        echo "* operating point at fine code 512, band $band, vring $vring V"
        yt_dac_basis_head "$band" "$vring" "guess_vbp=$(calc "$VDD - 1.08") guess_vbn=0.68 guess_vbc=$(calc "$VDD - 0.63")
+ guess_vd=1.43 guess_vr=0.77 guess_st=0.01
+ guess_vdiv=$(calc "$vring + 0.06") guess_vgdiv=$(calc "$vring - 0.83") guess_holdout=1.32
+ guess_holdtail=$(calc "$vring - 0.83") guess_holdbn=0.726 guess_divbn=0.5 guess_divm=$(calc "$VDD - 0.04")
+ guess_tm=$(calc "$VDD - 0.033")"
        echo ".control"
        echo "alter vcode dc=512"
        echo "op"
        echo "echo -n > ${name}_op.meas"
        for node in $YT_DAC_GUESSES; do
            echo "echo \"$node = \$&v($node)\" >> ${name}_op.meas"
        done
        echo ".endc"
        echo ".end"
    } > ${name}_op.sp
    yt_spice ${name}_op.sp
}

# the guesses of yt_dac_guesses as deck parameters
yt_dac_guess_params() {
    local file=${1}_op.meas
    echo "guess_vbp=$(yt_value $file vbp) guess_vbn=$(yt_value $file xbias.vbn) guess_vbc=$(yt_value $file xbias.vbc)
+ guess_vd=$(yt_value $file xbias.vd) guess_vr=$(yt_value $file xbias.vr) guess_st=$(yt_value $file xbias.st)
+ guess_vdiv=$(yt_value $file xdac.vdiv) guess_vgdiv=$(yt_value $file xdac.vgdiv)
+ guess_holdout=$(yt_value $file xdac.holdout) guess_holdtail=$(yt_value $file xdac.holdtail) guess_holdbn=$(yt_value $file xdac.holdbn)
+ guess_divbn=$(yt_value $file xdac.divbn) guess_divm=$(yt_value $file xdac.divm) guess_tm=$(yt_value $file xdac.tm16)"
}

# Bias and DAC alone at a band with vring held by a source (benches/dac_sweep_fixture.spice): the
# current into vring at every fine code, built by tools/dacbasis from operating points at its
# basis codes and checked at ten more. Arguments: band, vring and run name. Writes NAME.txt
# ("code current" at all 1024 codes) and NAME.meas (the figures of dacbasis and stepped_codes).
yt_dac_basis() {
    local band=$1 vring=$2 name=$3 codes
    # Check codes: both ends of the first and the last segments, the carry at unit 30, and codes
    # inside the segments between.
    local checks="1 15 16 300 463 700 847 991 1007 1008"
    # The largest check error was 0.036 LSB over tt, ss, ff and 30 mismatch samples at tt, and
    # the largest error at any code 0.074 LSB against full sweeps (doc/notes/dac-basis-sweep.md),
    # so a bound of 0.1 LSB leaves a margin near 3 and still fails the two simpler tables tried
    # first, 1.05 and 0.45 LSB off.
    local limit=0.1

    # basis and check codes, each started from the mid-code operating point
    yt_dac_guesses "$band" "$vring" "$name"
    codes="$("$TOOLS/dacbasis" codes --codes 1024 --unit 32 | tr '\n' ' ')$checks"
    {
        echo "* basis and check codes at band $band, vring held at $vring V"
        yt_dac_basis_head "$band" "$vring" "$(yt_dac_guess_params "$name")"
        # Newton's default tolerance is 1e-3 of the branch current, about 100 nA of the 100 uA in
        # vring, and some mismatch samples stopped 7 nA off at some codes, so the run tightens it.
        echo ".options reltol=1e-5"
        yt_code_points vcode ${name}_points.raw "$codes"
        echo ".end"
    } > ${name}_points.sp
    yt_spice ${name}_points.sp
    awk '{ printf "%d %s\n", $(NF - 1) + 0.5, $NF }' ${name}_points.raw > ${name}_points.txt
    [ "$(wc -l < ${name}_points.txt)" -eq "$(wc -w <<< "$codes")" ] ||
        fail "${name}_points.sp wrote $(wc -l < ${name}_points.txt) codes, expected $(wc -w <<< "$codes")"

    "$TOOLS/dacbasis" table ${name}_points.txt --codes 1024 --unit 32 --out $name.txt --limit "$limit" > $name.meas ||
        { cat $name.meas; fail "the basis table of $name misses its check codes"; }
    echo "stepped_codes = $(grep -c -E 'Starting (dynamic|true) gmin|Starting source stepping' ${name}_points.log || true)" >> $name.meas
}

# DAC current into vring at each "band fine vring" line of a file, with vring held at the voltage
# that the ring settled to, in the deck of yt_dac_basis with every point started from the operating
# point at band 16 mid-code; prints "band fine current". A fourth column sets the trim of that
# point in place of PVT. The fine bank steers its unused current away from vring, so the supply
# current does not show what the ring gets. At -40 C this converges where the fixture with kit
# buffers needs gmin stepping at every point.
yt_dac_points() {
    local points=$1 name=$2 band fine vring trim bit
    yt_dac_guesses 16 "$(awk 'NR == 1 { print $3 }' "$points")" "$name"
    {
        echo "* DAC current at the points of $points"
        yt_dac_basis_head 0 "$(awk 'NR == 1 { print $3 }' "$points")" "$(yt_dac_guess_params "$name")"
        echo ".options reltol=1e-5"
        echo ".control"
        echo "echo -n > ${name}_points.txt"
        while read -r band fine vring trim; do
            for bit in 0 1 2 3 4; do
                echo "alter vcoarse$bit dc=$(yt_level $(( (band >> bit) & 1 )))"
            done
            for bit in 0 1 2; do
                echo "alter vpvt$bit dc=$(yt_level $(( (${trim:-$PVT} >> bit) & 1 )))"
            done
            echo "alter vcode dc=$fine"
            echo "alter vhold dc=$vring"
            echo "op"
            echo "let current = i(vhold)"
            echo "echo \"$band $fine \$&current\" >> ${name}_points.txt"
            echo "destroy all"
        done < "$points"
        echo ".endc"
        echo ".end"
    } > ${name}_points.sp
    yt_spice ${name}_points.sp
    [ "$(wc -l < ${name}_points.txt)" -eq "$(wc -l < "$points")" ] || fail "${name}_points.sp wrote fewer currents than points"
    cat ${name}_points.txt
}

# deck head of yt_dac_basis: models, cells, fixture, band, vring, the trim in PVT and the
# operating-point guesses
yt_dac_basis_head() {
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/benches/dac_sweep_fixture.spice"
    echo ".param vring=$2 band=$1 pvt=${PVT:?PVT is not set}"
    echo ".param $3"
    echo ".options klu"
}

# Control section that solves an operating point at each of the codes in the third argument, a code
# set on the named source, and writes "code current" lines of i(vhold) to the file. wrdata keeps
# nine digits where echo keeps six. The scale and code columns come first, so readers take the
# last two.
yt_code_points() {
    local source=$1 file=$2 codes=$3
    cat <<DECK
.control
set appendwrite
unset wr_vecnames
shell rm -f $file
foreach code $codes
  alter $source dc = \$code
  op
  let code = \$code
  let current = i(vhold)
  wrdata $file code current
  destroy all
end
rusage totiter
.endc
DECK
}
