# CI wall time

The `.ci/run` of commit 6e15106 in a fresh clone, with an empty HOME, on this 8-core machine,
started its `signoff run` at 18:13. The three corners of the ring, cycles and loop benches run side
by side, and the machine's load stayed near 15 for most of the run.

| Bench, from its start to its last file | tt | ss | ff |
|---|---|---|---|
| ring (128 whole-IP transients, DC points, fine sweep) | 46 min | stopped at 40 min (see `ring-bench-ss-ff.md`) | still in the fine sweep at 53 min |
| cycles | 26 min | 23 min | 23 min |
| loop | 44 min | 44 min | 46 min |

The ring bench is the long pole: each of its 128 points is a 26 ns transient of the whole IP,
about 17 s on a free core. With the faults' reruns of the cycles bench at every corner after
these, the run takes well over an hour, against the 30 minutes that CI aims at; the limit is 120
minutes. The whole `.ci/run` took about 75 minutes (18:13 to 19:28): 3600 s for the benches, bounded by
the ring bench at ff reaching its 60-minute limit, and 789 s for the planted fault's reruns of the
cycles bench. Its verdict was SIGNOFF FAIL, for two reasons that were mended afterwards without a
new run: the ring rows at ss and ff were not yet in the pending list, and the planted fault made
the cycles tool stop instead of counting errors (see `sampler-aperture.md`).
