# CI wall time

signoff runs each bench at each corner as one job, so CI's wall time is at least its longest job
and at least the total core time over the 8 cores. Each bench therefore keeps to a share of core
time, measured at one corner. The shares below are the architecture's, set when a whole-IP
transient cost about 745 s of one core per simulated microsecond. The IP now costs 2100 to 2600 s
(`ngspice-speed.md`), so every bench that runs the whole IP on transistors is over its share.

| Bench | Share, core minutes a corner | Measured at one corner | Run |
|---|---|---|---|
| dac | 0.5 a sample | 0.46 core minutes (29 s wall) at tt | `signoff sim ... dac --corner tt --samples 0` at commit 0b3a4a2, load about 6 |
| ring | 4 | 9.4 core minutes (5.5 min wall) at ff | `signoff sim ... ring --corner ff` at 0b3a4a2, load 6 to 9 |
| pn | 5 | 4 to 5 min wall | `signoff sim ... pn` at each corner on the filtered DAC, load 5 to 8 |
| cycles | 5 | 15.9 core minutes (23 min wall) at ss | `signoff sim ... cycles --corner ss` at 3096cef, load about 10 |
| model | 6 | 25.4 core minutes (6.0 min wall) at tt with its runs side by side, its phase-noise run and its start-up run included, against 25.1 core minutes and 16.5 min wall at 57170ed; 14.9 core minutes (4.6 min wall) at ss at 6d0cd97 on a host about 1.7 times faster, with the lock runs over 60 seeds, which take 21 s of one core (`yt_model lock` alone at tt and ss); the start-up run alone 2.1 core minutes (two transients of 312 and 411 us side by side, about 1.2 min wall) | `signoff sim ... model --corner tt` on the working tree that became 6da51af, before its ngspice slots, with nothing beside it (all 148 figures equal to those of the `.ci/run` of 485750f at tt); the start-up run by hand at tt at 57170ed |
| loop | 35, its runs side by side | 94 core minutes (5654 s user time, 37.9 min wall) at tt, with the ratio step | `signoff sim ... loop --corner tt` at e946621, layout checks running beside it, load 2 to 5 |
| logic | 5 | under 10 s | |
| flow | 15 | 18.1 core minutes (7.3 min wall; the flow itself 424 s on 4 threads) | `make flow` at b547e40 with nothing beside it; 16.3 core minutes and 387 s of flow in the `.ci/run` of 5ede86a, before the replay and the smaller clock buffers |
| osc and the drawn checks | 1, and 5 once | 0.92 core minutes (60 s wall) at ss; DRC, LVS and extraction 13 s; the layout fault 123 s wall | `signoff sim signoff/yt_osc.toml osc --corner ss` at 2709030 with little beside it; `signoff run signoff/yt_osc.toml` at 838513d beside two benches |

The dac bench builds its 1024-code table from 75 operating points (`dac-basis-sweep.md`), and the
ring bench takes its band ends and fine sweep the same way, so neither needs gmin stepping at
-40 C any more. The ring bench at ff took 52 minutes in the `.ci/run` of 76e9809 and 5.5 now.

Every transient saves only the vectors that it writes, which took a whole-IP run from 1.2 to 1.7
GB down to about 0.75 GB. The code search runs its ring points in rounds side by side, the loop
bench starts its whole-IP runs straight after the search, the settling run is 18 us, and the
cycles run 345 ns. The loop bench's code search, ratio-step run and settling run run at niceness 0
and every other ngspice run at 5 (the loop's spur runs at 10), so that the three ratio-step runs,
the longest single runs of the sign-off, keep a core each while the other jobs share the rest.
The planted circuit fault that needed three reruns of the cycles bench after every other bench
was moved to the dac bench.

## Runs shared between benches, and runs side by side

In the `.ci/run` of 485750f, 58 ring points ran at tt, 67 at ss and 66 at ff, and 20, 28 and 28 of
them ran a deck that another bench at the same corner also ran: the same text, models and netlist,
but for the netlist's first comment line, which names the bench. The trim walk's points at band 15
ran in five benches (ring, loop, cycles, model, dac_step), the code search's band and fine points in
both loop and cycles, and five of the model's spread points in the ring bench too. The model bench
also ran the whole pn bench again at each corner (4.0 to 6.6 core minutes in the pn job). A ring
point takes 37 to 47 s of wall time two at a time on an idle machine (file times of a model run at
tt), so the 76 repeats and the three pn runs took about 60 to 75 of the run's 739 core minutes, more
under load.

- `yt_ring_point` runs its deck through `yt_spice_shared`: the key is the deck with each included
  file's content in place of its path, comment lines left out, and the `.spiceinit`. The first
  bench to take a key runs the deck and keeps its log and files in `shared_runs` beside the run
  folders (which signoff empties at each run); any other waits on the key's lock and copies them,
  with a `.shared` file naming the folder that ran it. The edges tool then reads the copied wave
  in each bench as before. A failed run keeps nothing, and the next bench runs the deck itself.
- The pn bench calls `yt_bench_shared`: of the pn job and the model bench's pn run at a corner,
  the first runs the bench and the other prints its figures.
- A bench that copies a run counts only the copy in `bench_core_min`, so the core minutes of each
  bench now depend on which bench ran a point first; their sum is the run's.
- The model bench runs its phase noise from the start, its aperture run once the trim is chosen,
  its trim and spread ring points in one batch, and its supply points, DAC responses and counter
  timing beside the start-up run, four ring points at a time (`YT_JOBS=4`). Alone at tt it took 6.0
  minutes of wall time, against 16.5, with every figure as before. In the fault check, where the
  model bench runs at each corner with little beside it, this sets the time of
  `bias_startup_missing` (963 s in the `.ci/run` of 485750f, its ss run 16 minutes).
- The loop bench runs its counter timing and DAC step responses beside the settling and whole-IP
  runs, and four of its seven whole-IP runs at a time (`YT_JOBS=4`).
- Every ngspice run takes one of the machine's slots first (`ci-memory.md`), so the extra runs
  side by side cannot take more memory than the machine has.

## The `.ci/run` of commit 6da51af

The `.ci/run` of commit 6da51af, the first with the shared runs, in a fresh clone with an empty HOME
and `../shared` beside it and nothing else running, took 5787 s (96.5 minutes) and 705 minutes of
user time, against 6629 s and 739 for 485750f: `yamtick` SIGNOFF OPEN with `lock_time` and
`vring_top_slow_cold` open (spec 4907 s, 44 of 46 items; faults 719 s, 3 of 3 caught), and
`yt_osc` SIGNOFF PASS (spec 557 s, faults 529 s). Each bench's core minutes and the time its corner
ended, from 06:50 when the spec check started:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 105.7, 08:10 | 97.8, 08:09 | 120.5, 08:12 |
| model | 21.2, 07:43 | 20.4, 07:46 | 20.7, 07:52 |
| cycles | 13.6, 08:01 | 12.3, 08:00 | 14.2, 08:10 |
| dac_step | 8.0, 08:01 | 7.5, 08:06 | 10.3, 08:08 |
| ring | 11.4, 07:03 | 12.5, 07:05 | 15.3, 07:11 |
| pn | 4.0, 07:15 | 3.9, 07:15 | 6.5, 07:19 |
| flow | 48.0, 08:05 | | |

- These benches took 554 core minutes, against 626 in the run of 485750f. The model and cycles
  benches took 30 to 46 % less: 76 ring points were copied (31 in the cycles benches, 25 in model,
  10 in loop, 10 in dac_step), and each model bench printed the pn job's figures. The ring bench,
  which runs first and copies nothing, took 21 to 28 % more, at a higher load.
- The figures that the two runs' reports share are the same: `ref_spur` -75.09, -54.66 and
  -67.21 dBc, `window_error` 59.8, 61.0 and 56.9 kHz, `lock_time` 59.8, 300 and 53.1 us and
  `startup_current` 0.066, 0.082 and 0.038 % at tt, ss and ff, as in the datasheet.
- The spec check's last bench ended at 08:12, the loop at ff. From 06:51 to 08:05 the one-minute
  load read 11.5 to 23.3, with 11 to 21 ngspice runs and 7.0 to 16.7 GB of memory in use (`free`,
  read each minute); the slots held the runs at 21.
- The fault check took 719 s, against 965. Signoff ran two of the three corners of
  `bias_startup_missing` at a time: tt (5.5 minutes) and ss (7.9), then ff (6.4) once tt ended.
- A ring point of the IP took 31.1 s of user time alone, 41.9 s with eight running at once and
  44.8 s with twenty (the same deck copied into separate folders, `/usr/bin/time`, after this run).
  On this host a full machine costs each run a third more core time, and running more runs than
  cores adds about 7 %.

## CI's run of commit 3142826

CI's run of commit 3142826, whose benches are those of 6da51af, failed after 5963 s, against 5787
s for the `.ci/run` of 6da51af here: `yamtick`'s spec check failed with `startup_current` among
its failed rows, which a model bench that stopped at a corner explains (`spiceinit-race.md`, mended
in `yt_spiceinit`). The model bench's time-out went from 30 to 45 minutes (times patience 2):
its corners took 48 to 52 minutes of wall time on the slower host of the `.ci/run` of 8e0bb03,
against 60. No bench reads its own wall time; a time-out is signoff's bound for a run that hangs.

## The `.ci/run` of commit 969bbca

The `.ci/run` of commit 969bbca, with `yt_spiceinit` and the model bench's longer time-out, in a
fresh clone with an empty HOME and `../shared` beside it and nothing else running, took 3484 s
(58 minutes) and 416 minutes of user time on this session's host: `yamtick` SIGNOFF OPEN with
`lock_time` and `vring_top_slow_cold` open (spec 2972 s, 44 of 46 items; faults 391 s, 3 of 3
caught), and `yt_osc` SIGNOFF PASS (spec 333 s, faults 280 s). Its cycles bench had a time-out
of 60 minutes, since set back to 45, with which the `.ci/run` of 6da51af passed. Each bench's core minutes, and its start and end from the birth and last
write of its `command.log`:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 64.2, 11:38 to 12:17 | 57.9, 11:38 to 12:16 | 72.4, 11:38 to 12:18 |
| model | 11.8, 11:39 to 12:01 | 11.4, 11:40 to 11:52 | 12.2, 11:44 to 12:04 |
| cycles | 8.7, 11:44 to 12:10 | 7.8, 11:46 to 12:10 | 10.0, 11:52 to 12:16 |
| dac_step | 5.7, 12:04 to 12:11 | 5.1, 12:10 to 12:14 | 6.8, 12:10 to 12:15 |
| ring | 6.5, 11:29 to 11:36 | 7.4, 11:29 to 11:37 | 9.0, 11:29 to 11:40 |
| pn | 2.6, 11:38 to 11:44 | 2.4, 11:38 to 11:44 | 3.9, 11:38 to 11:46 |
| flow | 27.3, 12:02 to 12:13 | | |

- Every bench took 0.56 to 0.71 of its core minutes in the `.ci/run` of 6da51af (the whole run
  416 of 705), so this host is about 1.7 times faster, and the run's 58 minutes say nothing of a slower one.
- The longest job was a loop corner at 40 minutes; the model corners took 12 to 22 minutes and
  the cycles corners 24 to 26, well inside their time-outs and inside 90 minutes.
- The figures in the report are those of the `.ci/run` of 6da51af: `ref_spur` -75.09, -54.66 and
  -67.21 dBc, `window_error` 59.8, 61.0 and 56.9 kHz, `lock_time` 59.8, 300 and 53.1 us and
  `startup_current` 0.066, 0.082 and 0.038 % at tt, ss and ff.
- The one-minute load read up to 22.5, with up to 21 ngspice runs and 17202 MiB in use (`free -m`,
  read each minute).


## CI's run of commit ed9ea76

CI's run of commit ed9ea76, whose benches are those of 485750f, did not finish within its 7200 s.
Its output ended after `yamtick`'s spec check, while the fault check ran, where the `.ci/run` of
485750f here had ended after 6629 s. That host was therefore at least 9 % slower than this one,
and the runs before (`The .ci/run of commit 8e0bb03` below) show hosts whose benches differ in
core time by a factor of two.

## The `.ci/run` of commit 485750f

The `.ci/run` of commit 485750f, in a fresh clone with an empty HOME and `../shared` beside it and
nothing else running, took 6629 s (110.5 minutes) and 739 minutes of user time: `yamtick` SIGNOFF
OPEN with `lock_time` and `vring_top_slow_cold` open (spec 5548 s, 44 of 46 items; faults 965 s,
3 of 3 caught), and `yt_osc` SIGNOFF PASS (spec 432 s, faults 341 s), whose whole run ended within
the first 20 minutes of `yamtick`'s spec check. Each bench's core minutes (`bench_core_min`) and
the time its corner ended, from 02:09 when the spec check started:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 106.6, 03:37 | 102.0, 03:35 | 124.0, 03:40 |
| model | 30.2, 03:09 | 31.0, 03:12 | 34.9, 03:19 |
| cycles | 22.0, 03:11 | 22.6, 03:13 | 23.5, 03:36 |
| dac_step | 9.5, 03:23 | 10.5, 03:25 | 12.8, 03:31 |
| ring | 8.9, 02:18 | 10.2, 02:20 | 12.6, 02:22 |
| pn | 4.2, 02:29 | 4.0, 02:28 | 6.6, 02:33 |
| flow | 49.5, 03:31 | | |

From about 03:32 the one-minute load fell below 7 and from 03:37 below 3, while the loop bench at
ff ran its last tracking run alone (spur_150, 03:33 to 03:38) and then its DAC step responses. The
loop runs three of its seven whole-IP runs at a time, so the seventh starts only when one of the
first six ends. Two cuts that leave every figure as it is are not yet made: four whole-IP runs
at a time, within the memory of `ci-memory.md`, and the DAC step responses and counter timing
started beside the whole-IP runs, since they need only the code search and the ring points.

## CI's run of commit 1b1a515

CI's run of commit 1b1a515 failed after 7049 s (117.5 minutes), 2.5 minutes short of the 120 at
which CI fails. `yamtick` ended in SIGNOFF FAIL on its faults (946 s): with `bias_startup_missing`
planted, the bias at ss crept up through leakage in 86 us, no run of the lock sweep held a lock,
and the window run stopped the model bench with exit 1, so `startup_current` got no value. Commit
4dcc5a4 ends the model bench before its window and supply runs when no run of the lock sweep holds a
lock. On the patched copy, `signoff sim signoff/yamtick.toml model --corner ss` then gave
`startup_current` 100 % (missed) in 19.7 core minutes and 13.7 minutes of wall time with nothing
beside it, against 27.1 core minutes for the same run in CI's fault check.

The same commit runs `yt_osc`'s sign-off (spec 241 s and faults 203 s in that CI run) beside
`yamtick`'s, into `build/test`, and prints its log when `yamtick`'s has ended. Signoff's copy of
the project for a fault (read in its `checks/project.py`) skips files that another build removes
while it lists them, and takes only the report of a run folder, so each run's fault copies can
be made while the other writes its folders.

## The `.ci/run` of commit 8e0bb03

The `.ci/run` of commit 8e0bb03 in a fresh clone, with an empty HOME and `../shared` beside it and
nothing else running, took 133.4 minutes of wall time and 832 minutes of user time, over the 120
minutes at which CI fails. The spec check took 6104 s (44 of 46 items, the two open rows listed),
the faults 1119 s, and `yamtick` ended in SIGNOFF FAIL on its faults: `bias_startup_missing` was
judged on `lock_time`, which is open at ss, so signoff refused it. Commit c2acded judges it on
`startup_current`. `yt_osc` gave SIGNOFF PASS. On this host every bench took about twice the core
time that its benches took in the last session's records (the loop bench 57.8 to 63.4 core minutes a
corner in the `.ci/run` of 5a5597d):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, core minutes (wall) | 117.3 (84 min) | 109.5 (82 min) | 137.6 (89 min) |
| model | 32.0 (49 min) | 31.7 (48 min) | 35.7 (52 min) |
| cycles | 23.1 (43 min) | 22.5 (40 min) | 27.9 (32 min) |
| dac_step | 10.8 (11 min) | 12.0 (13 min) | 16.2 (15 min) |
| ring | 12.0 (10 min) | 13.7 (12 min) | 17.0 (18 min) |
| pn | 4.8 (9 min) | 4.6 (9 min) | 7.4 (13 min) |
| flow | 59.1 (22 min) | | |

The model bench alone at tt took 25.1 core minutes on the same host, where the `.ci/run` of
5a5597d gave 15.9 in CI; the start-up run adds 2.1 of them.

## The `.ci/run` of commit 850c018

The `.ci/run` of commit 850c018 in a fresh clone, with an empty HOME and `../shared` beside it,
took 4140 s (69 minutes) from `make test` to its verdict, SIGNOFF OPEN with the four flow rows
open. The spec check took 3956 s and the three faults 49 s. Wall times of each run folder, first
file to last, with the whole sign-off sharing the 8 cores (one-minute load average 10 to 20 while
the loop benches ran):

| Bench | tt | ss | ff | Started |
|---|---|---|---|---|
| ring | 7.6 min | 8.4 min | 10.5 min | at once |
| dac | 0.7 min a run, 33 runs | | | at once |
| pn | 9.4 min | 9.1 min | 16.3 min | after 5 minutes |
| loop | 57.5 min | 54.5 min | 58.4 min | after 7 to 10 minutes |
| model | 28.1 min | 26.2 min | 27.9 min | after 10 to 16 minutes |
| cycles | 33.1 min | 25.4 min | 19.7 min | after 16 to 39 minutes |
| logic | under 10 s | | | |

The loop bench sets the wall time. Its code search took about 5 minutes at that load, and its
ratio-step runs about 40 (tt, ss) and 47 minutes (ff) at niceness 0 (file times of their folders),
after which the spur runs, held back at niceness 10 until then, took the freed cores. The 45 minutes that CI is held to are
missed by about half again, so `ci_wall_time` stays in `signoff/pending`, and so does
`bench_budgets`. The next cuts are the code searches (about 9 ring transients in each of the
loop and cycles benches at every corner), and a whole IP that simulates faster.

## The `.ci/run` of commit 7ce223d

The `.ci/run` of commit 7ce223d in a fresh clone, with an empty HOME and `../shared` beside it, took
4749 s (79 minutes) to its verdict, SIGNOFF OPEN with the four flow rows open. The spec check took
4491 s and the three faults 75 s. `/usr/bin/time` around the whole `.ci/run` counted 29337 s of user
time and 319 s of system time, 489 core minutes, so even a perfect packing on 8 cores would need
61 minutes. Layout checks and osc bench runs of the drawn `yt_osc` (one ngspice run at a time,
then two from 12:25) shared the machine for the whole run, so its wall time reads high against the
69 minutes of 850c018. Wall times of each run folder, first file to last:

| Bench | tt | ss | ff | Started |
|---|---|---|---|---|
| ring | 8.5 min | 7.1 min | 10.2 min | at once |
| dac | 0.7 min a run, 33 runs | | | at once |
| pn | 10.7 min | 9.4 min | 16.5 min | after 5 minutes |
| loop | 66.8 min | 63.8 min | 68.5 min | after 7 to 9 minutes |
| model | 29.6 min | 28.7 min | 31.5 min | after 11 to 16 minutes |
| cycles | 40.3 min | 33.6 min | 29.3 min | after 18 to 40 minutes |
| logic | under 30 s | | | |

The ratio-step runs took 47.8, 40.5 and 55.3 minutes (tt, ss, ff, ngspice's elapsed time) at
niceness 0, and the tracking runs, held at niceness 10, finished only after them.

The `.ci/run` of commit 63df358, which changes only how the benches take the sampler aperture's
edges, gave the same figures and verdict in 5635 s (94 minutes, 516 core minutes of user time).
Two jobs of a ring bench and osc runs on the drawn block shared the machine for its first 40
minutes, and the ratio-step runs, sharing their cores with the settling runs at niceness 0 too,
ran at about half a core until those ended.

## The `.ci/run` of commit c067c27

The `.ci/run` of commit c067c27, the first with the drawn `yt_osc` in every bench and with its own
configuration, in a fresh clone with an empty HOME and `../shared` beside it, took 4020 s
(67 minutes) from `make test` to the last verdict: `yamtick` SIGNOFF OPEN with the four flow rows
open (spec 3594 s, faults 67 s), then `yt_osc` SIGNOFF PASS (DRC, LVS and extraction 13 s, the
osc bench 112 s, its layout fault 108 s). `/usr/bin/time` counted 26785 s of user time and 300 s
of system time, 451 core minutes. Little else ran beside it (a `make layout` of a few seconds and
the plots). Wall times of each run folder, first file to last:

| Bench | tt | ss | ff | Started |
|---|---|---|---|---|
| ring | 6.9 min | 6.2 min | 8.0 min | at once |
| pn | 7.9 min | 8.2 min | 11.7 min | after 4 minutes |
| loop | 51.7 min | 49.7 min | 53.6 min | after 4.5 to 6 minutes |
| model | 22.8 min | 23.0 min | 23.4 min | after 7 to 12 minutes |
| cycles | 30.7 min | 26.6 min | 22.3 min | after 13 to 30 minutes |

The loop bench set the wall time again; its ratio-step runs simulated at 2046, 1781 and 2463 s a
microsecond (tt, ss, ff), against 2597, 2199 and 3005 in the run of 63df358, and the ring bench
took 6.2 to 8.0 minutes against 7.1 to 10.2 in the run of 7ce223d. Both of those runs had layout
work beside them, so the extracted block's own cost can't be told apart; it added none that shows.

## `make test` of commit cf90a8f

The flat bias with its PVT trim, the DAC's new hold amplifier and the `dac_step` bench came in
together, and `make test` on a fresh clone of cf90a8f (empty HOME, `../shared` beside it, nothing
else running for most of it) took 3280 s (55 minutes): `yamtick` SIGNOFF OPEN with the four flow
rows and `vring_top_slow_cold` open (spec 2812 s, faults 61 s), then `yt_osc` SIGNOFF PASS (the osc
bench 176 s, its layout fault 150 s). Wall times of each run folder, first file to last:

| Bench | tt | ss | ff | Crossings |
|---|---|---|---|---|
| ring | 4.8 min | 5.4 min | 6.9 min | 6.0 min (ss, -40 C), 5.4 min (ff, 85 C, 1.71 V) |
| dac | 0.9 min, and 0.4 to 1.0 min for each of 30 mismatch samples | 0.8 min | 0.7 min | |
| dac_step | 6.8 min | 6.2 min | 7.6 min | |
| pn | 3.8 min | 3.7 min | 6.4 min | |
| loop | 38.3 min | 37.3 min | 40.7 min | |
| model | 15.3 min | 16.4 min | 18.3 min | |
| cycles | 21.7 min | 20.1 min | 18.9 min | |
| logic | 0.2 min | | | |

The loop bench at tt took 38 core minutes (2258 s of user time, `signoff sim ... loop --corner tt`
on the same code with the model and cycles benches beside it), against 94 for e946621: the DAC
that no longer rings lets the solver take longer steps in the ratio-step and tracking runs. The
trim adds ring points of the whole IP at band 15 to every bench that runs the ring: two to four for
the walk of the ring, cycles, loop, osc and `dac_step` benches, and up to eight for the model
bench. The `dac_step` bench takes 3.9 core minutes at tt on its own (232 s of user time,
`doc/notes/dac-settling.md`). The two crossing runs of the ring bench took 3.5 and 3.3 core minutes
on the first bias (`/usr/bin/time` around `signoff sim ... ring` at each crossing, 423 s of user
time for two runs at ss, -40 C and 197 s for the one at ff, 85 C, 1.71 V).

## The `.ci/run` of commit 115e581

The `.ci/run` of commit 115e581, which has the walk from trim 2 and the model bench's trim tables
beside the code of cf90a8f, in a fresh clone with an empty HOME and `../shared` beside it, took
3471 s (58 minutes) from `make test` to the last verdict: `yamtick` SIGNOFF OPEN with the four
flow rows and `vring_top_slow_cold` open (spec 3000 s, faults 58 s), then `yt_osc` SIGNOFF PASS
(the osc bench 185 s, its layout fault 130 s). `/usr/bin/time` around the whole `.ci/run` counted
22832 s of user time and 356 s of system time, 386 core minutes, against 451 for c067c27. Nothing
else ran beside it. The ratio-step runs simulated at 1350, 1169 and 1582 s a microsecond (tt, ss,
ff), against 2046, 1781 and 2463 in the run of c067c27.

## The `.ci/run` of commit 28e71b6

The `.ci/run` of commit 28e71b6, with the measured model parameters, the counter timing runs, the
20-cycle tracking loop and the bias of less pushing, in a fresh clone with an empty HOME and
`../shared` beside it, took 3082 s (51 minutes) from `make test` to the last verdict: `yamtick`
SIGNOFF OPEN with the four flow rows and `vring_top_slow_cold` open (spec 2383 s, faults 342 s),
then `yt_osc` SIGNOFF PASS. Little ran beside it: a few tool runs of seconds each. Each bench
printed its own core minutes
(`bench_core_min`, user and system time of every process it waited for):

| Bench | Runs | Core minutes | A corner | Share a corner |
|---|---|---|---|---|
| loop | 3 | 149.2 | 48.8, 45.3, 55.1 at tt, ss, ff | 35 |
| model | 3 | 38.8 | 12.4, 12.5, 13.9 | 6 |
| ring | 5 | 33.2 | 4.9 at tt to 6.3 at ff | 4 |
| cycles | 3 | 31.7 | 9.8, 9.5, 12.5 | 5 |
| dac_step | 3 | 17.2 | 4.3 to 6.4 | none |
| dac | 33 | 16.6 | about 0.5 | 0.5 a sample |
| pn | 3 | 7.4 | 1.8 to 3.1 | 5 |
| logic | 1 | under 0.3 | | 5 |
| flow | 1 | 16.3 | flow 387 s wall | 15 |
| faults of `yamtick` | 3 | 15.7 | bias_startup_missing 14.1 over three model runs | |

The benches total 294 core minutes and the faults 16, against 446 core minutes of user time for
the whole `.ci/run` of c067c27. The model bench grew from 10.9 core minutes at tt (3e31aae) to
12.4 with this issue's runs: the DAC step responses, the aperture and hold-lag run, three supply
and counter-on ring points, and the counter timing run, which takes 0.88 core minutes at tt by
hand (`counter-edge-drawn-block.md`) where the counter bench took 18 minutes a corner. The loop
bench takes its own DAC responses and counter timing at its found code for the step comparison,
which its model needs at that code; none of its runs repeats one whose figure it already has. The
model bench runs the pn estimate inside itself (about 2 core minutes a corner) while the pn bench
runs the same estimate for its own rows: the two benches are separate jobs of the sign-off, and
neither can read the other's folder, so that run is made twice.

On 2 cores the 310 core minutes would take about 155 minutes, over CI's 120, so `bench_budgets`
and `ci_wall_time` stay in `signoff/pending`.

The `.ci/run` of commit 3cfd8f0, which differs only in the loop bench's model comparison, took
3687 s (61 minutes; spec 2960 s, faults 390 s) with the counter bench study of `make counter`
(3 whole-IP runs, 37.4 core minutes) beside it for its first 40 minutes. Its loop benches took 59,
54 and 65 core minutes at tt, ss and ff, against 49, 45 and 55 with little beside them, and its
ratio-step runs simulated at 1217, 1014 and 1208 s a microsecond.

The `.ci/run` of commit 7284ebb, the code of 3cfd8f0 with the logic bench's stale reads at 7.16
sextants and notes, took 3193 s (53 minutes) with little beside it: `yamtick` SIGNOFF OPEN with
the same open rows and 3 of 3 faults caught (356 s), `yt_osc` SIGNOFF PASS.

## The `.ci/run`s of commits 5a5597d and 6d8ea13

The `.ci/run` of commit 5a5597d, in a fresh clone with an empty HOME and `../shared` beside it, ran
beside a release run of the whole IP (`signoff run signoff/yamtick.toml --release` on 2d7c910) for
its first 22 minutes, which was then stopped because the two took 19 of the machine's 23 GB. Its
`yamtick` spec check took 4220 s and ended in ERROR: every bench ran, but the row
`vring_top_slow_cold` named its three out-of-reach records as sentences, where signoff reads them as
files, and the faults did not run. The logic fault's patch would not have applied either, since the
band search had changed under it. Both were mended (commits 3e082fd and 6d8ea13). The bench core
minutes of that run at tt, ss and ff were 15.9, 16.0 and 18.1 for the model bench (with the longer
logic bench cases and the integer check in its runs), 63.4 and 57.8 for the loop bench at tt and
ss, and 29.7 for the flow bench, whose logic grew from 5114 to 6043 cells. The `.ci/run` of
6d8ea13 was started alone at 07:22 UTC, and its figures and time are not recorded here.

## Attempts at the 45-minute limit

| Attempt | Commit | What changed | CI wall time |
|---|---|---|---|
| 1 | 75ec14d to 76e9809 | Decks from plain files, the ring bench from a few ring transients with a fit and DC band ends, the loop's six spur phases side by side | 98 minutes, FAIL (transients killed for memory) |
| 2 | e449337, 850c018 | Transients save only their vectors, the code search in rounds side by side, the loop's whole-IP runs straight after the search at niceness 0, the circuit fault moved to the dac bench | 69 minutes here, 66 minutes (3988 s) in the CI of that landing |
| 3 | none kept | Solver options on the whole IP: `bypass=1`, `method=gear`, `reltol=2e-3`, and a step limit of 30 and 40 ps (`ngspice-speed.md`) | no saving without moving the figures |
| 4 | e946621 to 7ce223d | Tracking runs of 191 ns (spur and power over the same 6 cycles after 41 ns of settling), the ratio step written on cycle 4, DAC currents at points three times faster | 79 minutes (4749 s) with layout work beside it, 489 core minutes of user time; 67 minutes (4020 s, 446 core minutes of user time) for c067c27 with the drawn block and little beside it |
| 5 | 4dcc5a4 | `yt_osc`'s sign-off beside `yamtick`'s | 110.5 minutes (6629 s, 739 core minutes of user time) for 485750f, against 133.4 (832 core minutes) for 8e0bb03, with the same benches taking 0 to 26 % less core time (the loop bench 7 to 10 %) |
| 6 | 6da51af | Ring points and the pn bench run once for all the benches of a sign-off run that repeat them; the model bench's runs side by side; the loop's counter timing and DAC responses beside its whole-IP runs, four at a time; ngspice slots by memory | 96.5 minutes (5787 s, 705 core minutes of user time), spec 4907 s and faults 719 s, against 110.5 minutes for 485750f on the same host |

The tracking runs of attempt 4 settle for 41 ns in place of 91 ns before the same 6 reference
cycles of spur and power. On the 18 tracking waves of the `.ci/run` of 850c018, `tools/spur` over
41 to 191 ns and over 91 to 241 ns differed by at most 0.6 dB (ff, 0 ps: -51.47 against
-50.88 dBc), and the worst of the six phases read -48.37, -38.52 and -51.45 dBc at tt, ss and ff
against -48.45, -38.52 and -50.88. The power over the two windows at ff, 0 ps, differed by 0.4 %.
The ratio step kept its 40 cycles after the write, as the architecture sets them, and only the
cycles before the write went from 8 to 4.

## Why 45 minutes is out of reach with this IP

The loop bench alone needs more core time than 45 minutes of the 8 cores leave for it. On commit
e946621, `signoff sim ... loop --corner tt` took 5654 s of user time (94 core minutes) and 37.9
minutes of wall time, with layout checks running beside it. Its whole-IP runs
are 2.25 us at about 1850 s per simulated microsecond, 69 core minutes, and the settling run,
the code search and the fit points make up the rest. Three corners then take about 280 of the 360
core minutes that 45 minutes of 8 cores hold, and the whole `.ci/run` of 7ce223d used 489.

The ratio-step run also sets a floor on the wall time by itself. The architecture's 40 cycles after
the step make it 1.102 us, one run that can't be split, 34 minutes of one core at tt with only
layout checks beside it (2043 s of analysis in the loop bench run above). The loop job starts only once the ring and dac jobs ahead
of it in the specification's row order free a slot, 6 to 10 minutes into the sign-off, and its
code search takes 4 to 5 minutes more, so the loop can't end before about 45 minutes even with a
free core for the step, and with the machine full the step takes 40 to 55 minutes.

The whole IP costs what it does because of its size. It has about 780 transistors, 530 of them in
the DAC (32 thermometer units of 13 devices each), and every kit transistor carries about five
internal nodes (body resistor network and drain and source resistance), 5891 circuit equations in
all. Halving that cost would take a DAC with far fewer devices, for example the unit drivers
moved into the logic, which changes the DAC's ports, the logic and every bench that drives codes.
That has not been tried, and `ci_wall_time` stays in `signoff/pending` with the figure of the
latest run.

The flow bench (the logic through the stock OpenROAD flow) joined with commit 474f24f. The
`.ci/run` of 5ede86a, which has it, took 3576 s (60 minutes, 373 core minutes of user time):
`yamtick` SIGNOFF OPEN with only `vring_top_slow_cold` open and 3 of 3 faults caught (387 s),
`yt_osc` SIGNOFF PASS. Its flow bench took 16.3 core minutes, the flow itself 387 s of wall time
on its 4 threads. A scratch run of the flow at niceness 15 beside that `.ci/run` spent 7.4 core
minutes in global placement alone (15 s of wall time with the machine free), since the router's
and placer's threads spin while they wait for a core. The bench's 4 threads are therefore set
whatever the machine has, and on 2 cores it would take about twice the wall time.

The `.ci/run` of commit b547e40, with the flow bench's replay and its smaller clock buffers, took
3154 s (53 minutes, 335 core minutes of user time) with little beside it: `yamtick` SIGNOFF OPEN
with only `vring_top_slow_cold` open, spec 2526 s, faults 304 s, `yt_osc` SIGNOFF PASS. Its flow
bench took 16.3 core minutes and the flow 394 s of wall time.

The `.ci/run` of commit 558c293, the code of b547e40 with a `.ci/run` that no longer installs Tcl,
took 2933 s (49 minutes, 316 core minutes of user time) with little beside it: `yamtick` SIGNOFF
OPEN with only `vring_top_slow_cold` open, spec 2376 s, faults 274 s, `yt_osc` SIGNOFF PASS. Its
flow bench gave the same figures in 17.7 core minutes, the flow 423 s of wall time.

## The `.ci/run` of commit 5749a03

The `.ci/run` of commit 5749a03 (the integer check's slide and the row `lock_time_seeds`), in a
fresh clone with an empty HOME and `../shared` beside it and nothing else running, took 3775 s (63
minutes) and 448 minutes of user time on the host of the run of 969bbca. It failed: `yamtick`
spec 3132 s, 46 of 47 items, only `vring_top_slow_cold` open; faults 518 s, 2 of 3, because
under `bias_startup_missing` the model bench at ss, whose bias starts late there and whose 180
lock runs all hold no lock, exited with 1 at the listing of its latest locks, a `grep` with no
match under `pipefail` (mended after it). `yt_osc` SIGNOFF PASS. Each bench's core minutes, and
its start and end from the birth and last write of its `command.log`:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 66.1, 20:35 to 21:16 | 60.4, 20:35 to 21:15 | 74.2, 20:35 to 21:17 |
| model | 13.5, 20:36 to 21:01 | 12.0, 20:39 to 21:00 | 12.8, 20:42 to 21:01 |
| cycles | 9.5, 20:42 to 21:12 | 7.8, 20:44 to 21:06 | 11.1, 21:00 to 21:16 |
| dac_step | 5.6, 21:01 to 21:07 | 6.9, 21:06 to 21:12 | 8.6, 21:07 to 21:14 |
| ring | 7.5, 20:25 to 20:33 | 8.5, 20:25 to 20:34 | 10.7, 20:25 to 20:39 |
| pn | 2.8, 20:35 to 20:42 | 2.8, 20:35 to 20:42 | 4.1, 20:35 to 20:44 |
| flow | 25.5, 21:01 to 21:12 | | |

- The model bench took 0.6 to 1.7 core minutes more a corner than in the run of 969bbca, of which
  the 180 lock runs are about 0.35.
- The figures of the model rows are those of `signoff sim ... model --corner tt,ss,ff` at
  66a1311: `lock_time` 59.8, 67.85 and 53.1 us, `lock_time_seeds` 59.8, 68.7 and 54.1 us,
  `window_error` 62.2, 67.7 and 55.8 kHz.

## The `.ci/run` of commit e4ecf3a

The same, with the mended listing of the model bench: 3659 s (61 minutes) and 433 minutes of user
time, on the same host with nothing else running. `yamtick` SIGNOFF OPEN, with spec 3011 s, 46 of
47 items and only `vring_top_slow_cold` open, and faults 530 s, 3 of 3 caught; `yt_osc` SIGNOFF
PASS. The model rows' figures equal those of the run of 5749a03.

## The `.ci/run` of commit 84b7ad6

With the memory wait and the memory readings of `ci-memory.md`: 3523 s (59 minutes) and 417
minutes of user time, on the same host with nothing else running. `yamtick` SIGNOFF OPEN, with spec
2966 s, 46 of 47 items and only `vring_top_slow_cold` open, and faults 418 s, 3 of 3 caught;
`yt_osc` SIGNOFF PASS. The model benches took 12.6, 24.3 and 21.2 minutes of wall time at tt, ss
and ff, and their rows' figures equal those of the run of e4ecf3a. The least memory available was
6983 MB, 2108 s in, beside 21 ngspice runs, the most that ran at once; no reading came near the
1500 MB below which a run waits.

## The `.ci/run`s of commits 16ddd91 and f063907

16ddd91 failed in 3700 s (436 minutes of user time): the model bench at ss lost the status of its
supply ring points to a reused pid (`ci-output-tail.md`). f063907, with each side-by-side run
writing its own status, was green in 3491 s (58 minutes) and 410 minutes of user time, on the same
host with nothing else running. `yamtick` SIGNOFF OPEN, with spec 2958 s, 46 of 47 items and only
`vring_top_slow_cold` open, and faults 423 s, 3 of 3 caught; `yt_osc` SIGNOFF PASS. The model rows'
figures equal those of the run of e4ecf3a. The least memory available was 7198 MB, beside 21
ngspice runs.
