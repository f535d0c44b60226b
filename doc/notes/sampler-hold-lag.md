# Sampler hold lag on the extracted block

## What was seen

The cycles bench on the extracted `yt_osc` at ss (the block of `ring-resize.md`, 0.42 um sampler
pass gates, the sampler driven by the taps' second stage) gave `count_errors` 1 against 0. Its
hold nodes followed their taps 142.6 ps late on average (`tracking_lag_ps`), and one sample of ten
held a bit that its tap, moved by that lag, did not show (`wrong_samples` 1). At tt the same block
had no count error, with a lag of 100.0 ps. On the schematic with floorplan loads the lag was 60.1
(tt) and 99.6 ps (ss).

## Cause

A hold node carries its MIM (about 2.6 fF), the flip-flop's D and, as drawn, 5 to 6 fF of hold
wire from the sampler down to the flip-flop row, about 10 fF against the 3.6 fF that the
schematic counted. Through a 0.42 um pass gate, and behind a tap stage that also drives the
sample wire, it could not follow a tap edge within a sextant at ss.

## Attempts

| Attempt | Change | Lag at ss | Wrong samples | count_errors at ss | Run |
|---|---|---|---|---|---|
| 0 | 0.42 um pass gates, second stage drives the sampler | 142.6 ps | 1 | 1 | cycles at ss on the clone of f70340e |
| 1 | 0.84 um pass gates | 96.7 ps | 0 | 0 | cycles at ss, the same tree with the pass gates widened |
| 2 | attempt 1 with a third tap stage of 1.0 over 0.5 um (`sampler-load-spur.md`) | 75.7 ps | 1 | 2 | cycles at ss on commit 838513d |
| 3 | third stage 2.0 over 1.0 um | 62.7 ps | 0 | 0 | cycles at ss on commit a7c4ac6 |

In attempt 2 the third stage's 0.5 um NMOS took over 300 ps to pull the sample node and its hold
node down at ss, so a hold node was still at 0.73 V when its gate began to close and was left at
0.50 V, which the flip-flop read as high while the tap, moved by the mean lag, was already low.
Attempt 3 doubles the stage: no count error and no wrong sample at ss, with 6 of the 10 samples
in flight (a tap crossing inside a 60.3 ps aperture). Slow tap edges still leave many samples in
flight, which the logic takes as a sextant of quantisation; the CI run gives the figures at every
corner.

In the `.ci/run` of commit c067c27 the cycles bench gave lags of 41.0, 61.4 and 28.9 ps, 4, 6 and 4
samples in flight and no count error at tt, ss and ff.

## Lag in the model bench

The loop model's sampler delay was a fixed tracking lag from the cycles bench of an earlier
block (59.6, 97.8 and 37.6 ps at tt, ss and ff). The model bench now measures it on its own
aperture run, one ref edge of the whole IP at band 15 fine 512. The samplers track their taps over
the low half of the reference cycle before that edge, about 11 ring cycles, which gives 22 or 23
pairs of tap and hold crossings for each sampler. `cycles --lag-only` takes the lag from those
pairs alone, with no sampling instants, so the run keeps its 26 ns. A run long enough for the
cycles mode would have needed three instants, three times the simulated time. The loop bench takes
the lag from its ratio-step run the same way.

| Corner | Aperture run | Pairs | cycles bench, CI of 115e581 | Pairs |
|---|---|---|---|---|
| tt | 42.8 ps | 22 | 42.2 ps | 313 |
| ss | 65.3 ps | 22 | 61.3 ps | 301 |
| ff | 32.6 ps | 23 | 28.9 ps | 303 |

The aperture-run figures are by-hand runs of the model bench's aperture deck (commit f93f074) on
the netlists that the model bench wrote in the `.ci/run` of 115e581 at tt, ss and ff. The
cycles bench runs in acquisition at 923.75 MHz over ten cycles, and the aperture run sits at the
chosen trim's band 15 point (934.8, 892.0 and 948.7 MHz at tt, ss and ff), so the two see slightly
different tap edges. The lag stays within 4 ps of the cycles bench at every corner.

On the saved waves of those CI cycles runs, `yt_hold_lag_ps` gives 42.2, 61.3 and 28.9 ps from
313, 301 and 303 pairs, the cycles bench's own figures, which checks the lag-only mode against the
full one on a long acquisition run like the loop bench's ratio step (`yt_hold_lag_ps` by hand on
those waves; the run's commit is not recorded).

## Samples caught in flight

A sample whose tap is still moving when its gate closes may read either side of that tap's edge.
What that costs the loop was checked in three ways.

Counts. In the `.ci/run` of cc61546 the cycles bench took 10 samples a corner in acquisition with 4,
5 and 4 in flight at tt, ss and ff and no count error (the plain comparison, which takes no account
of flight, gave 0, 0 and 2 mismatches). The counter timing runs of 64 samples a corner
(`counter-edge-drawn-block.md`, commit b539a83, ring at 934, 960 and 943 MHz) had 26, 39 and 23
samples in flight, every sextant sampled, and no count error; the model bench's own run at tt
(`signoff sim signoff/yamtick.toml model --corner tt` on commit c356758, 920.2 MHz) had 28 in flight
and no count error. A count error here is the ring's state check; the counter's own reads are placed
in `counter-edge-drawn-block.md`.

Frequency. A sample that reads one sextant off changes two consecutive differences by +1 and -1
sextant, and a sum of differences over any window telescopes to the last sample less the first.
Samples off by at most one sextant each therefore move a window's mean frequency by at most two
sextants over its length, a third of a ring cycle: 6.7 kHz over a 50 us window, 33 kHz over the
10 us of the lock-time criterion, whatever the number of samples in flight. No bias builds up.

Model. The model takes the measured aperture and hold lag at each corner and resolves a sample
inside the aperture by a fair coin. With them the tt model bench run of this change gives a
window error of 72.5 kHz and a lock time of 58.7 us (`loop-margins.md`).

The logic takes an in-flight sample as a sextant of quantisation, which the three checks bound, so
`sampler_settling` is no longer listed in `signoff/pending`.
