# CI wall time

signoff runs each bench at each corner as one job, so CI's wall time is at least its longest job
and at least the total core time over the 8 cores. Each bench therefore keeps to a share of core
time, measured at one corner:

| Bench | Budget, core minutes a corner | Measured at tt | Run |
|---|---|---|---|
| dac | 0.5 a sample | 5.4 min wall (samples 3 to 5 min) | `.ci/run` of 76e9809, load 8 to 27 |
| ring | 4 | 14.5 min wall (ss 13.3, ff 52.2) | same |
| pn | 5 | 3.3 min wall (ss 3.1, ff 4.7) | same |
| cycles | 5 | 16.3 min wall (ss 34.8, ff 22.5) | same |
| model | 6 | 4.0 min wall (ss 4.1, ff 5.0) | same |
| loop | 35, its runs side by side | 44.9 min wall (ss 44.6, ff 46.5), seven runs at a time | same |
| logic | 5 | under 10 s | same |
| flow | 15 | not built | |
| osc and the drawn checks | 1, and 5 once | not built | |
| ring, earlier | 4 | 13.6 core minutes (15.6 min wall) | `signoff sim ... ring --corner tt -j 1`, YT_JOBS=1, load 8 to 14 |
| loop, earlier | 35 | 70.9 core minutes (41.5 min wall) | `signoff sim ... loop --corner tt -j 1`, YT_JOBS=2, load 5 to 8 |

The `.ci/run` of commit 76e9809 in a fresh clone started its benches at 00:46 and ended its
`spec` check after 4166 s (69 minutes); the faults' reruns came after that. The wall times above
run from each run folder's first file to its last, with the whole sign-off sharing the 8 cores (one-minute load
average 8 to 27), so they are much longer than the core time on a free core. The dac samples held
the first hour's job slots, so the loop and cycles benches started 22 to 26 minutes in. The ring
bench at ff is the long pole of the benches: its fine sweep needs gmin stepping at every code at
-40 C and took 28 minutes of the 52. That run also ran out of memory (`ci-memory.md`).

After the benches the faults took 1622 s more (27 minutes), most of it the three `cycles` reruns of
the planted sampler swap, so that `.ci/run` took about 98 minutes from its start at 00:43 to its
verdict at 02:22. Its verdict was SIGNOFF FAIL: the kernel killed the `cycles` transients at tt and
ff for lack of memory, so `count_errors` and `correction_sign` had no value there and the sampler
fault could not be judged. The loop bench now runs three of its runs at a time, and the `cycles`
bench at tt and ff then gave 0 count errors and the right sign (`signoff sim` at commit f3039fa).
The 45 minutes that CI is held to are missed by about a factor of two, and the item `ci_wall_time`
stands in `signoff/pending`.

Core minutes are the user and system time of `signoff sim` and every process under it. No free
machine was to be had: the one-minute load average (from /proc/loadavg) stayed between 8 and 14
on the 8 cores during the ring run and between 5 and 8 during the loop run, with other benches
running beside them, so these figures are high. A
ring transient of the whole IP took 48 to 65 s of wall time in the ring run against about 17 s
on a free core. The ring run's script was edited while it ran, so bash stopped on its last lines
after every simulation had finished, and its printed figures came from the same commands run by
hand on that run's files.

The ring bench is still over its share. Its eight ring transients take about 2.3 core minutes on
a free core, and the rest is DC: the band ends in two passes of 64 operating points (75 s of wall
time here) and the fine sweep of 1024 operating points (6.8 minutes here), whose codes need gmin
stepping at 158 of 1024 codes at tt and at every code at ff (see `ring-bench-dc-sweep.md`).
The fine sweep and the `dac` bench now solve 75 codes of the DAC basis instead
(`dac-basis-sweep.md`), about 23 s of wall time at tt and 28 s at ff for the fine sweep, and 19 s
of user time for a whole `dac` run at tt. The ring bench at ff then took 28.0 core minutes, 20 of
them in the band-end passes (`signoff sim`, YT_JOBS=1).

The loop bench is twice its share. Its whole-IP tracking runs took 1695 s of ngspice analysis
time per simulated microsecond, against about 745 s in the first loop's bench, so a free core
should bring the six 241 ns runs from about 42 to about 18 core minutes. The rest is the code
search and the fit (20 ring transients, five of them repeats of codes already run) and
the 30 us settling run, about 17 minutes of wall time here. The side-by-side runs held the wall
time to 41.5 minutes with two at a time; with one core for each run, the longest, the settling
run, sets it.

In the first loop the `.ci/run` of commit 6e15106 took about 75 minutes on this machine: 60
minutes for the benches, bounded by the ring bench at ff (128 whole-IP transients, stopped at its
limit), and 13 minutes for the planted fault's reruns of the cycles bench.
