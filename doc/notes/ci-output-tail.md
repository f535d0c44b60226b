# A side-by-side run failed after its pid was taken again

## What was seen

CI's run of commit 4394c63 failed after 3260 s. `yamtick` gave SIGNOFF FAIL, with its spec and
fault checks failed, and the fault check reported that `startup_current` fails without the fault
`bias_startup_missing` too. CI keeps only the last part of its output, which did not hold the spec
check's failed items, so neither the corner nor the bench's message was known. The `.ci/run` of
e4ecf3a here, with the same benches, had been green. The first such failure (commit 3142826) had
been traced to a rewrite of the run folder's `.spiceinit` (`spiceinit-race.md`).

`make test` now prints the failed checks and items of a failed sign-off again after the pending
list, and `.ci/run` reads the available memory and the ngspice runs every 5 s (`ci-memory.md`). With
these, the `.ci/run` of 84b7ad6 here was green, and that of 16ddd91 failed the same way. The model
bench at ss exited with 1 and took every model row of that corner with it, `startup_current`
among them:

    benches/lib.sh: line 73: wait: pid 13228 is not a child of this shell
    error: a supply or counter-on ring point failed

The three supply and counter-on ring points in that folder had run to the end, with their
frequencies written. The least memory available in that run was 7283 MB.

## Cause

The model bench starts its supply ring points with `yt_background` and waits for them with
`yt_wait`, which called `wait PID`, several minutes and many thousands of processes later (each
`calc` and command substitution forks). The kernel here hands out pids up to 32768
(`/proc/sys/kernel/pid_max`), so the pids wrap within a bench's run. Bash 5.2 keeps the status of
an ended background job only until a later child of the same shell takes its pid; after that,
`wait PID` fails with "not a child" or returns the later child's status. By hand: a background
`false`, then command substitutions until one took its pid (32374 forks, 26 s), after which
`wait` returned 0 for the job that had exited with 1. Whether a bench meets this depends on how
many processes the whole machine starts meanwhile, which is why it failed in some sign-off runs
and not others. `benches/pn.sh` waited the same way for its frozen ring points.

## Fix

`yt_background` runs each job in a subshell whose exit trap writes the job's status to a file of
its own in the run folder, and `yt_wait` takes the status from that file after `wait`, which now
only waits. A run that ended without writing a status counts as failed. `yt_exit` stops only the
runs that have written no status yet, since an ended run's pid may belong to another process.
`benches/pn.sh` waits for its frozen ring points through the same pair. The bench test
`wait_status` calls `yt_wait` from a subshell, where bash holds no status for the job at all, and
checks 0 for a run that passed and 1 for one that failed; the former `yt_wait` returns 127 for
both. The hand run above with `yt_background` and `yt_wait` returns 1.

Also from this failure: `yt_spice` names the signal that stopped an ngspice run, with the memory
then available, and a run waits while less than 1.5 GB is available and another ngspice runs
(`ci-memory.md`).

The `.ci/run` of f063907 here, with the fix, was green in 3491 s, with the same model figures
(`ci-wall-time.md`).
