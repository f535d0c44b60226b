# CI wall time

signoff runs each bench at each corner as one job, so CI's wall time is at least its longest job
and at least the total core time over the 8 cores. Each bench therefore keeps to a share of core
time, measured at one corner:

| Bench | Budget, core minutes a corner | Measured at tt | Run |
|---|---|---|---|
| dac | 0.5 a sample | not measured here | |
| ring | 4 | 13.6 (15.6 min wall) | `signoff sim ... ring --corner tt -j 1`, YT_JOBS=1, load 8 to 14 |
| pn | 5 | not measured here | |
| cycles | 5 | not measured here | |
| model | 6 | not measured here | |
| loop | 35, its runs side by side | 70.9 (41.5 min wall) | `signoff sim ... loop --corner tt -j 1`, YT_JOBS=2, load 5 to 8 |
| logic | 5 | not measured here | |
| flow | 15 | not measured here | |
| osc and the drawn checks | 1, and 5 once | not measured here | |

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
