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
    yt_export
    cd "$SIGNOFF_DIR"
    cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
INIT
}

# models, leaf cells, top level and kit cells; KLU runs these transients about 1.6 times faster
yt_includes() {
    cat <<DECK
.options klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/analog.spice
.include $CELLS
DECK
}

# One ngspice batch run; a log with an error voids the run.
yt_spice() {
    local deck=$1 log=${1%.sp}.log
    if ! ngspice -b "$deck" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $deck"
    fi
    if grep -q -E "^Error|Simulation interrupted|Timestep too small|singular matrix|could not find" "$log"; then
        grep -E "^Error|Simulation interrupted|Timestep too small|singular matrix|could not find" "$log" | head -5 >&2
        fail "ngspice reported an error in $deck"
    fi
}

# Static enables and codes, decoded by the fixture's code file
yt_levels() {
    echo ".param band=$1 fine=$2 dac_en=${3:-1} count_en=${4:-0}"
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
# delays the reference clock
yt_fixture() {
    echo ".param ref_delay=${1:-0}"
    echo ".include $ROOT/benches/fixture.spice"
}

# Starting value of vring for a band, from the ring's tuning curve at tt (1.22 V at band 0, 1.43 V
# at band 31, ring bench at tt). The stacked fine cells
# have internal nodes that settle in microseconds, so every transient must start with vring near
# its operating point rather than where the operating point of a stopped ring puts it.
yt_vring_estimate() {
    awk -v b="$1" 'BEGIN { printf "%.3f", 1.22 + 0.0068 * b }'
}

# One transient of the whole IP at a static code, with vring started at the optional third
# argument; prints "band fine vring freq". It stops short of a reference edge, because ngspice
# aborts a transient whose stop time falls on a source's corner.
yt_ring_point() {
    local band=$1 fine=$2 start=${3:-$(yt_vring_estimate "$1")} name=ring_b${1}_f${2}
    {
        echo "* ring at band $band fine $fine"
        yt_includes
        yt_fixture
        yt_levels "$band" "$fine"
        cat <<DECK
.ic v(xana.xosc.n1)=0 v(vring)=$start
.control
tran 5p 26n 0 20p
meas tran vring_avg avg v(vring) from=16n to=26n
echo "vring_v = \$&vring_avg" > $name.meas
wrdata $name.wave v(lo)
.endc
.end
DECK
    } > $name.sp
    yt_spice $name.sp
    "$TOOLS/edges" $name.wave --col "v(lo)" --level $(calc "$VDD / 2") --from 16e-9 --to 26e-9 > $name.freq
    echo "$band $fine $(yt_value $name.meas vring_v) $(yt_value $name.freq freq_hz)"
}

# Band and fine code for a target frequency: bisection over bands at mid-scale fine, then one
# interpolation between the band's fine ends and one secant step on the fine code.
# Sets BAND, FINE and FREQ.
yt_find_codes() {
    local target=$1 low=0 high=31 mid f f0 f1 code step
    while [ $((high - low)) -gt 1 ]; do
        mid=$(( (low + high) / 2 ))
        f=$(yt_ring_point $mid 512 | awk '{ print $4 }')
        if [ "$(calc "$f < $target")" = 1 ]; then low=$mid; else high=$mid; fi
    done
    # of the two bands left, the one whose mid-scale lies nearer the target
    f0=$(yt_ring_point $low 512 | awk '{ print $4 }')
    f1=$(yt_ring_point $high 512 | awk '{ print $4 }')
    if [ "$(calc "($f0 - $target)^2 <= ($f1 - $target)^2")" = 1 ]; then
        BAND=$low; f=$f0
    else
        BAND=$high; f=$f1
    fi
    f0=$(yt_ring_point $BAND 0 | awk '{ print $4 }')
    f1=$(yt_ring_point $BAND 1023 | awk '{ print $4 }')
    code=$(awk -v t="$target" -v a="$f0" -v b="$f1" 'BEGIN { c = int(1023 * (t - a) / (b - a) + 0.5); if (c < 0) c = 0; if (c > 1023) c = 1023; print c }')
    f=$(yt_ring_point $BAND $code | awk '{ print $4 }')
    # one secant step from the measured point, on the band's mean gain
    step=$(awk -v t="$target" -v f="$f" -v a="$f0" -v b="$f1" 'BEGIN { s = (t - f) * 1023 / (b - a); print (s < 0 ? -int(-s + 0.5) : int(s + 0.5)) }')
    if [ "$step" != 0 ]; then
        code=$(( code + step )); [ $code -lt 0 ] && code=0; [ $code -gt 1023 ] && code=1023
        f=$(yt_ring_point $BAND $code | awk '{ print $4 }')
    fi
    FINE=$code
    FREQ=$f
}

# Loop logic cosimulated by d_cosim: inputs through adc_bridges from the IP's nets, outputs through
# dac_bridges onto the code levels d*, the counter enable and probe nodes p*.
# Arguments: ratio word, preset mode (1 acquire, 2 track), preset band, preset fine code, and
# "ring" when the logic is closed around the behavioural ring, whose sextant clock is the digital
# node sextant_clock, in place of the samplers and counter. Without the ring, three more arguments
# (register address, data word, reference cycle) make one register write on that cycle's ref edge.
yt_logic_cosim() {
    local ratio=$1 mode=$2 band=$3 fine=$4 model=${5:-} address=${6:-} data=${7:-} cycle=${8:-}
    local i word cfg="" bus="" strobe="" half library inputs bridged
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
Alogic [$inputs$cfg$bus]
DECK
    echo -n "+ [oupdate olocked ocount_en oring_en obias_en omode2 omode1 omode0"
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
    echo "]"
    echo -n "+ [den_count plocked pupdate"
    for i in $(seq 0 4); do echo -n " bcoarse$i"; done
    for i in $(seq 0 30); do echo -n " btherm$i"; done
    for i in $(seq 0 4); do echo -n " blsb$i"; done
    for i in $(seq 0 9); do echo -n " pfine$i"; done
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
    echo "Vden_bias den_bias 0 {vdd}"
    echo "Vden_dac den_dac 0 {vdd}"
}

# Bias and DAC alone with vring held by Vhold, the code levels on nodes d* driving kit buffers
yt_dac_deck() {
    yt_includes_dac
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

# DAC output current at each "band fine vring" line of a file, from DC operating points with vring
# held at the voltage that the ring settled to. The fine bank steers its unused current away from
# vring, so the supply current does not show what the ring gets; this is the ring's mean current.
# Prints "band fine current".
yt_dac_currents() {
    local points=$1 name=${2:-dac_points} band fine vring
    {
        echo "* DAC output current at the ring's operating points"
        yt_includes_dac
        echo ".include $ROOT/benches/dac_fixture.spice"
        yt_levels 0 0
        echo "Vhold vring 0 1.4"
        echo ".control"
        echo "echo -n > $name.txt"
        while read -r band fine vring; do
            echo "alter vband dc=$band"
            echo "alter vfine dc=$fine"
            echo "alter vhold dc=$vring"
            echo "op"
            echo "let idac = i(vhold)"
            echo "echo \"$band $fine \$&idac\" >> $name.txt"
        done < "$points"
        echo ".endc"
        echo ".end"
    } > $name.sp
    yt_spice $name.sp
    [ "$(wc -l < $name.txt)" -eq "$(wc -l < "$points")" ] || fail "$name.sp wrote fewer currents than points"
    cat $name.txt
}

# The ring points "band fine vring freq" on stdin, printed as "band fine current vring freq" with
# the DAC current of yt_dac_currents; the argument names its files.
yt_join_currents() {
    local name=${1:-joined}
    cat > $name.points
    awk '{ print $1, $2, $3 }' $name.points > $name.in
    yt_dac_currents $name.in ${name}_dac > $name.currents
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
    yt_logic_cosim "$2" "$3" "$4" "$5" "" "${8:-}" "${9:-}" "${10:-}"
    echo ".ic v(xana.xosc.n1)=0 v(vring)=${6:-$(yt_vring_estimate "$4")}"
}

# functions and settings for the ring points that xargs runs in parallel shells
yt_export() {
    export -f fail calc yt_value yt_spice yt_includes yt_fixture yt_levels yt_vring_estimate yt_ring_point yt_level
    export ROOT TOOLS CELLS VDD JOBS SIGNOFF_HEADER SIGNOFF_NETLIST
}
