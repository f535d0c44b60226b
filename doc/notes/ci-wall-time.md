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
| model | 6 | 10.9 core minutes (14.6 min wall) at tt, its phase-noise run included | `signoff sim ... model --corner tt` at 3e31aae, load about 9 |
| loop | 35, its runs side by side | 76 core minutes (32 min wall) at tt without the ratio step; the ratio step alone 42 core minutes (2498 s of analysis for 1.2 us) | `signoff sim ... loop --corner tt` on the tree of e449337; the ratio step from the loop bench at tt on its own branch, load 5 to 8 |
| logic | 5 | under 10 s | |
| flow | 15 | not built | |
| osc and the drawn checks | 1, and 5 once | not built | |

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
