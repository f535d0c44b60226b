# A failed CI run whose output kept no cause

## What was seen

CI's run of commit 4394c63 failed after 3260 s. `yamtick` gave SIGNOFF FAIL, with its spec and
fault checks failed, and the fault check reported that `startup_current` fails without the fault
`bias_startup_missing` too, so in the spec check that row had failed or had no figure at one corner
or more. CI keeps only the last part of its output, which held the spec check's notes, the fault
check and the pending list, but not the spec check's failed items, so the corner and the bench's
own message are not known. This is the second such failure: the first (commit 3142826) was traced
by reading the benches to a rewrite of the run folder's `.spiceinit` while runs started beside it
(`spiceinit-race.md`).

The `.ci/run` of e4ecf3a here, whose benches differ from 4394c63 only in a Makefile comment, was
green, with `startup_current` 0.066, 0.082 and 0.038 % at tt, ss and ff, the figures of every
model bench run since the divider-bias fix (`dac-divider-bias-start.md`).

## What was read

The start-up bench (`benches/startup.sh`) and the parts of the model bench that run beside it
(`benches/model.sh`, and the ring-point, slot, shared-run, DAC-point, DAC-response and counter-timing
functions of `benches/lib.sh`) were read for files that two processes write in one folder, and none
was found. The same run's model benches took 15 to 21 minutes of wall time, against their bound of
90 (45 minutes, patience 2), and no kernel memory-killer line was logged on this machine during it.
The cause of the failed run is not known.

## What changed

- When a sign-off fails, `make test` prints the lines of its failed checks and items again after
  the pending list, so that the end of CI's output names the corner and the bench's message.
- `.ci/run` reads the available memory and the number of ngspice runs every 5 s and prints the least
  memory it saw, with any memory-killer lines of the kernel's log (`ci-memory.md`).
- `yt_spice` names the signal that stopped an ngspice run, with the memory then available, and a
  run waits while less than 1.5 GB is free and another ngspice runs (`ci-memory.md`).

The `.ci/run` of 84b7ad6 here, with these changes, was green, with the same model figures; the
least memory available was 6983 MB, beside 21 ngspice runs (`ci-wall-time.md`).
