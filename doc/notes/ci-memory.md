# Memory in the whole sign-off run

A whole-IP transient takes about 1.2 GB of memory in ngspice (the `cycles` deck 1.7 GB at its
peak). The first `.ci/run` with the loop bench's runs side by side let each loop corner start seven
of them (`YT_JOBS=7`), so 21 whole-IP runs met the three `cycles` runs and the other benches on a
machine with 23 GB. The kernel ran out of memory and killed the `cycles` transients at tt and ff
(dmesg: "Out of memory: Killed process ... (ngspice)"), and both corners of `count_errors` and
`correction_sign` had no value.

The loop bench now runs three of its seven runs at a time (`YT_JOBS=3` in the configuration), so
the three corners hold at most nine whole-IP runs, about 11 GB, beside the three `cycles` runs. The
settling run is the longest of the seven, so the bench's wall time grows little.

Every transient deck now saves only the vectors that it writes or measures, and a whole-IP run then
takes about 0.75 GB (`ngspice-speed.md`). In the `.ci/run` of commit 850c018 the memory in use read 8 to
13 GB each of the four times that it was read (`free`) while the loop benches ran their whole-IP
runs beside the other benches.

## Slots for ngspice runs

The model bench now runs its phase-noise, aperture, supply, DAC-response and counter runs beside
its ring points, and the loop bench its counter timing and DAC responses beside its whole-IP runs
(`ci-wall-time.md`), so more ngspice runs can meet than the counts above. Every ngspice run of the
benches goes through `yt_spice`, which first takes one of `YT_SPICE_SLOTS` slots, lock files under
`$TMPDIR/yamtick_ngspice_slots` that every checkout and sign-off run on the machine shares, and
holds it while ngspice runs. A ring point of the IP took 833 MB (`ps`, RSS, at tt), and a run of
bias and DAC alone still loads the kit's device data, so the default is one slot for each 0.9 GB
of the machine's memory beyond 4 GB: 21 slots on this machine's 23 GB. The slots change which run
waits, never what a run computes. `make bench-tests` checks that with one slot a second run waits
for the first.

## Memory still free

The slots count the memory that the machine has, not what other processes hold at the moment a
run starts: the flow's router, the layout checks of `yt_osc` and a second sign-off run on the same
machine take memory outside the slots. A run now also waits while less than `YT_SPICE_FREE_MB`
(default 1500 MB, about two runs of the IP) is available (`MemAvailable`), unless no ngspice run is
on the machine, so that a machine short of memory runs one at a time rather than none. A run that a
signal stops says so, with the memory then available and the number of ngspice runs, since the
kernel's memory killer stops with signal 9. `make bench-tests` checks that a run that asks for more
memory than is free waits while another ngspice runs (`memory_room`). `.ci/run` reads the available
memory and the ngspice runs every 5 s and prints the least memory it saw at the end, with any
memory-killer lines of the kernel's log.
