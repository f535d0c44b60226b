#!/usr/bin/env bash
# Tests of the bench library's shared runs, ngspice slots, memory wait, side-by-side run statuses and .spiceinit (benches/lib.sh), on the RC decks of
# tests/cases/benches, each under two seconds of ngspice
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cases=$root/tests/cases/benches
work=${1:-$root/build/bench-tests}
passed=0
failed=0

pass() { passed=$((passed + 1)); echo "ok    $1"; }
miss() { failed=$((failed + 1)); echo "FAIL  $1: $2"; }

rm -rf "$work"
mkdir -p "$work"

# a run folder NAME under spec/ with the RC step deck, its load from the case file LOAD
folder() {
    mkdir -p "$work/spec/$1"
    printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$work/spec/$1/.spiceinit"
    sed "1s/^\* /* Folder $1: /" "$cases/$2" > "$work/spec/$1/load.spice"
    sed "s#^\.include LOAD\$#.include $work/spec/$1/load.spice#" "$cases/rc_step.sp" > "$work/spec/$1/rc_step.sp"
    cp "$cases/rc_broken.sp" "$work/spec/$1/"
}

# runs a bench library function in a folder, as a bench's run would, with the slots in $work
in_folder() {
    local name=$1
    shift
    (cd "$work/spec/$name" && TMPDIR=$work YT_SHARED=$work/spec/shared_runs \
        bash -c "source '$root/benches/lib.sh'; $*") > "$work/$name.out" 2>&1
}

# Two folders with the same deck, whose loads differ only in their comment line, and a third with
# another load. One of the first two runs the deck and the other copies its files; the third runs.
folder a rc_load.spice
folder b rc_load.spice
folder c rc_load_other.spice
for name in a b c; do in_folder $name yt_spice_shared rc_step.sp rc_step.meas rc_step.wave & done
wait
shared=$(cd "$work/spec" && ls a/rc_step.shared b/rc_step.shared 2> /dev/null | wc -l)
if [ "$shared" != 1 ]; then
    miss shared_run "$shared of the two folders with the same deck copied the other's run, expected 1"
elif ! cmp -s "$work/spec/a/rc_step.meas" "$work/spec/b/rc_step.meas" ||
     ! cmp -s "$work/spec/a/rc_step.wave" "$work/spec/b/rc_step.wave"; then
    miss shared_run "the copied run's files differ from the run's"
else
    pass shared_run
fi
if [ -e "$work/spec/c/rc_step.shared" ]; then
    miss shared_key "the deck with another load copied a run"
elif [ "$(cat "$work/spec/c/rc_step.meas" 2> /dev/null)" = "$(cat "$work/spec/a/rc_step.meas")" ]; then
    miss shared_key "the deck with twice the capacitance gave the same figure"
else
    pass shared_key
fi

# A deck that fails in one folder fails in the other too, each running it, and nothing is kept.
folder d rc_load.spice
folder e rc_load.spice
in_folder d yt_spice_shared rc_broken.sp rc_broken.meas; status_d=$?
in_folder e yt_spice_shared rc_broken.sp rc_broken.meas; status_e=$?
if [ $status_d = 0 ] || [ $status_e = 0 ]; then
    miss shared_failure "a run with a singular matrix passed (exit $status_d and $status_e)"
elif [ -e "$work/spec/e/rc_broken.shared" ] || [ ! -s "$work/spec/e/rc_broken.log" ]; then
    miss shared_failure "the second folder took the failed run in place of running it"
else
    pass shared_failure
fi

# Two runs, the second started once the first has started, with the settings (NAME=VALUE, or
# empty) of the fourth and fifth arguments: the second must not start while the first runs, and
# both must end with their figures. The sixth argument says what a second run that started did.
second_waits() {
    local name=$1 one=$2 two=$3 first second status_one status_two
    (if [ -n "$4" ]; then export "$4"; fi; in_folder "$one" yt_spice rc_step.sp) &
    first=$!
    for _ in $(seq 1 100); do [ -e "$work/spec/$one/rc_step.log" ] && break; sleep 0.1; done
    (if [ -n "$5" ]; then export "$5"; fi; in_folder "$two" yt_spice rc_step.sp) &
    second=$!
    sleep 0.5
    if ! [ -e "$work/spec/$one/rc_step.log" ]; then
        miss "$name" "the first run had not started after 10 s"
    elif [ -e "$work/spec/$two/rc_step.log" ] && kill -0 $first 2> /dev/null; then
        miss "$name" "$6"
    else
        wait $first; status_one=$?
        wait $second; status_two=$?
        if [ $status_one != 0 ] || [ $status_two != 0 ] || [ ! -s "$work/spec/$two/rc_step.meas" ]; then
            miss "$name" "a run failed (exit $status_one and $status_two)"
        else
            pass "$name"
        fi
    fi
    wait
}

# With one slot, a run waits while another holds it: its log appears only when the first ends.
folder f rc_load.spice
folder g rc_load.spice
second_waits slots f g YT_SPICE_SLOTS=1 YT_SPICE_SLOTS=1 "the second run started while the first held the only slot"

# With less memory free than a run asks for, a run waits while another ngspice runs, and starts
# once none does.
folder h rc_load.spice
folder i rc_load.spice
second_waits memory_room h i "" YT_SPICE_FREE_MB=100000000 "the second run started beside the first with no memory to spare"

# A side-by-side run's status comes from the run itself, not from bash's memory of the job, which
# a later child that takes the same pid erases: in a subshell, where bash holds no status for the
# job at all, yt_wait still returns 0 for a run that passed and 1 for one that failed.
mkdir -p "$work/jobs"
statuses=$(cd "$work/jobs" && bash -c "source '$root/benches/lib.sh'
    yt_background true; good=\$!
    yt_background fail 'a failing run'; bad=\$!
    sleep 1
    ( yt_wait \$good ) && echo 0 || echo \$?
    ( yt_wait \$bad ) && echo 0 || echo \$?" 2> /dev/null | paste -s -d' ')
if [ "$statuses" != "0 1" ]; then
    miss wait_status "yt_wait in a subshell returned \"$statuses\" for a run that passed and one that failed, expected \"0 1\""
else
    pass wait_status
fi

# The run folder's .spiceinit: left as it is when it holds the settings, and otherwise replaced
# whole, so that a reader beside the writer never finds it empty or cut off.
mkdir -p "$work/init"
in_init() { (cd "$work/init" && bash -c "source '$root/benches/lib.sh'; $*"); }
in_init yt_spiceinit
lines=$(wc -l < "$work/init/.spiceinit")
before=$(stat -c '%i %Y' "$work/init/.spiceinit")
sleep 1.1
in_init yt_spiceinit
if [ "$lines" != 6 ]; then
    miss spiceinit_kept "the written .spiceinit has $lines lines, expected 6"
elif [ "$(stat -c '%i %Y' "$work/init/.spiceinit")" != "$before" ]; then
    miss spiceinit_kept "a .spiceinit that held the settings was written again"
else
    pass spiceinit_kept
fi
# 200 rewrites of an outdated .spiceinit against a reader that reads it 2000 times
(
    cd "$work/init"
    for _ in $(seq 1 200); do
        echo "set ngbehavior=hs" > old.$$ && mv -f old.$$ .spiceinit
        bash -c "source '$root/benches/lib.sh'; yt_spiceinit"
    done
) &
writer=$!
short=0
for _ in $(seq 1 2000); do
    n=$(wc -l < "$work/init/.spiceinit")
    [ "$n" = 1 ] || [ "$n" = 6 ] || short=$((short + 1))
done
wait $writer
if [ $short != 0 ]; then
    miss spiceinit_whole "$short of 2000 reads found .spiceinit neither old nor new in full"
else
    pass spiceinit_whole
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
