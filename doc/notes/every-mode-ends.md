# Every mode ends

## Faults

Acquisition could end nowhere (DR26). The fine detector reads the ring only within half the
reference of the target. A start at the very end of a band's fine range could settle toward N + 1:
with the fine code at 1023 and the ring 33 MHz fast, the detector reads 7 MHz slow, so the code stays
at the rail, acquisition never settles, and neither the integer check nor its time-out runs. No
flag rises. A check time-out, when one came, restarted the search from band 0, about 30 us.

Tracking could sit one integer off with the lock flag up (DR27). In Track the counter is off and the
detector sees only the fraction of N, so a ring step of more than 20 MHz leaves the loop at N + 1 or
N - 1 (`loop-margins.md`).

We reproduced both on the logic of ae40796 with the logic bench's fixed figures. Preset starts in
Acquire in the band that holds the target nearest the low or high end of its fine range, on the six
tables of `tests/cases/logic` (tt, ss and ff, and the tables of every trim), at 21.5, 23.0 and 24.0,
at eight start phases, noiseless and at -100 dBc/Hz, were 576 runs. Eleven ended in Acquire at fine
1023, 28 to 33 MHz fast, all at 21.5 from the low end: there the ring, stopped while it starts up
after the preset, reads 20 MHz slow and the code runs up. A ring step of 25 or 30 MHz in Track left
every run locked 40 MHz off until its end. The two generated cold starts of the first study (the tt
table 0.998 times at 23.0 and 1.016 times at 24.0) lock on this logic, since the counter is now
placed at COUNT_EDGE 5; they ended at the rail with the counter at COUNT_EDGE 2. The same tt table
scaled from 0.95 to 1.05 in steps of 0.001 at the three ratios, noiseless, at 134 ps and sharp (606
runs) gave no failure before or after the change.

## Design

Acquisition now leaves for a search in three cases: the fine code at 0 or 1023 for 8 updates in a
row, more than half of a block of 8 usable count pairs reading one ring cycle more or one less than
the detector implies (the ring more than about 20 MHz off, where the detector aliases), and an
integer check time-out. That search starts at the present band and steps by one band, down while its
probes run fast and up while they run slow, and keeps the nearer of the last two bands. Every probe
measures the error with the counter, so the band never moves toward the rail on the detector's word.
The review (DR26) names an error above about 10 MHz; we judge the pairs instead, because between 10
and 20 MHz the detector reads the error with the right sign and the loop pulls it in, while a
threshold on the summed advance fired on acquisition's own first microseconds.

Tracking runs an integer check every 4096 cycles (102.4 us). (The sweep described in this paragraph
was replaced at 66a1311 by a slide of the loop's phase, `track-check-slide.md`.) The counter runs
for 8 cycles before its pairs are read and then for 24 cycles of plain reading. Four or more usable
pairs decide the check there. With fewer, the held phase sits where the counter cannot be read, and
the check sweeps the fine code by +12, 0, -12 and 0 LSB for 32 cycles each, reading on, but only
when a slip is suspected: after a lock monitor window above LOCK_EXIT in Track, or after three plain
reads in a row that decided nothing. A sweep that decides nothing doubles the offset of the next
sweeps until a check decides. A slip is called when more than half of the pairs read one cycle more,
or one less, than expected; it clears the lock flag, sets lock_lost and returns to Acquire, where
the counter's pairs send the loop to the local search. Band hops wait while the check sweeps. The
registers, parameters and timing are in `doc/registers.md`.

The logic grows from 574 to 622 flip-flops and from 5662 to 6180 generic cells in a plain Yosys
synthesis (`synth -flatten` after `read_slang`, of ae40796 and of 28e7ac1); the flow bench was not run.

## Attempts

Each attempt below was run with the logic bench at the bench's fixed figures and, from the third on,
with `yt_model` on the fitted tables described under Results.

| Check in Track | Result | Why it changed |
|---|---|---|
| always swept +24, -24, -24, +24 LSB of 16 cycles | 6 logic bench cases and at least 29 of the 576 preset starts flagged a false lock, the 1 us mean 1.0 to 1.7 MHz off during the sweep | the bench's 1 MHz limit on the 1 us mean with the flag up |
| plain read, then +16, 0, -16, 0 of 32 cycles at every undecided read | `fast_shifted_5504` (a table of twice the tt table's spread, LSB near 95 kHz) 1.13 MHz off; a preset start on `bands_ss.txt` hopped during the sweep, since the loop moved the code against the offset, and landed 6.6 MHz off | offset 12, and hops wait while the check sweeps |
| the same at 12 LSB, hops waiting | logic bench clean but for `drift_past_bottom` (below); worst 10 us window at tt from the lock flag, 24 runs of 1 ms at the fitted noise, 74.7 kHz against 53.1 before; over 120 lock runs of seeds 1 to 40 at ss, 21.5 seed 39 held no lock within 300 us | a sweep's phase swing of about 0.25 cycles moves a 10 us mean by up to 25 kHz |
| the same at 8 and 10 LSB | 10 us worst 62.6 and 68.7 kHz at tt | at 37 kHz a step the swing falls to about one sextant, which only just reaches a readable position |
| sweep only when suspected, 12 LSB, wider after an undecided sweep (kept) | 10 us worst 72.2 kHz at tt, unchanged at ss and 5.2 kHz higher at ff; all 120 lock runs at tt and ss as before | |

A ring step of -25 MHz at 23.0 on the tt table of every trim took the code past 895 in 4 of 12 seeds,
and the band hop brought the ring back within 20 MHz of N with the flag up, so no slip happened and
the logic bench's ring-step cases step by 30 MHz, which slipped and relocked in all 72 runs of seeds
1 to 12 at the three ratios either way.

## Results

The logic bench (`signoff sim signoff/yamtick.toml logic --out build/logic` at 28e7ac1) has 133
cases: 0 failures and 3 listed misses; the Icarus reset test reads 0 unknowns and the search
testbench 34 cases with 0 failures. The same cases on the logic of ae40796 (the bench of 28e7ac1
built around it) give 11 failures: three preset starts at a fine-range end at 21.5 end in Acquire at
fine 1023, the seven ring steps end 40 MHz off with the flag up, and `drift_past_bottom` passes
where it is now listed. That case hops from band 4 to band 3 at trim 3, where the band step is 24
codes more than BAND_HOP, and its 1 us mean comes near the 1 MHz false-lock limit for a microsecond;
over seeds 1 to 12 it fails in 6 before the change and in 5 after it, so its own seed is a coin
flip, and it reads 1.02 MHz off at 1284.5 us with no check running. Preset starts into Acquire lock
4 to 9 us later than before (the `phase_*` cases, 14.6 to 16.4 us before, 18.7 to 25.4 us after),
because the ring starting up after the preset reads more than 20 MHz off and the local search runs.
Every cold start's lock time is unchanged. `make -C model test` passes 73 and 42 tests, among them a
ring step of 25 MHz at 120 us on the even table that slips once a ratio and relocks.

The model figures come from `yt_model` run by hand, before (the logic of ae40796) and after (28e7ac1),
on the band tables and loop options (`bands.txt`, `model_options.txt`) that the model bench writes
in `signoff sim signoff/yamtick.toml model` at ae40796 for tt, ss and ff. Lock is `yt_model lock
bands.txt $(cat model_options.txt) --ratios 5504,5888,6144 --seeds 1,...,8 --run-us 300`; window is
`yt_model window` with the noise raised to -85 dBc/Hz as `benches/model.sh` raises it, `--lock-us
1000 --window-us 50`, seeds 11 to 18 and then 11 to 40. The counter-on shift (`--count-shift-ppm`,
118.5, 255.7 and 52.1 ppm) is in every run.

| Corner | Lock time, 24 runs | Window, 24 runs | Window, 90 runs, worst and rms | Worst 10 us window from the lock flag, 24 runs, fitted noise |
|---|---|---|---|---|
| tt before | 59.1 us | 90.2 kHz | 90.2 and 14.77 kHz | 53.1 kHz |
| tt after | 59.1 us | 80.3 kHz | 94.7 and 14.61 kHz | 72.2 kHz |
| ss before | 67.7 us | 78.5 kHz | 110.4 and 15.05 kHz | 88.0 kHz |
| ss after | 67.7 us | 81.7 kHz | 110.4 and 14.92 kHz | 88.0 kHz |
| ff before | 53.5 us | 67.2 kHz | 98.1 and 14.82 kHz | 61.0 kHz |
| ff after | 53.5 us | 94.3 kHz | 95.3 and 14.70 kHz | 66.2 kHz |

At the two crossings, on the tables that the model bench writes at ae40796 at ss, -40 C and at ff,
85 C, 1.71 V, the
24 lock runs give 55.0 and 62.3 us before and after, and the 24 window runs 83.9 and 87.8 kHz before
and 87.7 and 91.2 kHz after (rms 14.49 to 14.59 and 15.01 to 15.11 kHz), with no unended run and no
slip. By the loop's time constant of 0.84 us, the sweep's phase swing and the counter-on shift move
a 50 us mean by up to about 5 kHz where a check falls at a window's end, of the order of these
changes of the worst window.

Lock times over seeds 1 to 40 at tt, ss and ff (120 runs each) are the same run for run before and
after the kept design, worst 59.6, 68.7 and 53.5 us, with no run unheld. The 90-run window figures have the same mean of the runs'
worst windows within 0.6 kHz at each corner, and one run of 90 above 85 kHz at tt and ss after, one
and four before; the 110.4 kHz run at ss is the same run before and after. The 24-run figure at ff
rose from 67.2 to 94.3 kHz in one run (24.0, seed 13), whose path differs from the first check on;
over 90 runs ff is 95.3 kHz against 98.1 before. Every lock and window run printed unended_runs 0,
slips 0 and false_slips 0. The counter ran in Track for 1.06, 0.91 and 0.94 % of the periods at tt,
ss and ff with the fitted noise and 1.17, 1.07 and 1.12 % at -85 dBc/Hz.

## Open

- A ring step close to 40 MHz leaves the ring near N + 1 with a transient too small to lift a monitor
  window above LOCK_EXIT. When the plain read then cannot read the held phase, the slip is found
  only after three undecided reads and a sweep. Steps of 38 to 41 MHz up and of 39 and 40 MHz down
  at 23.0 on the tt table of every trim, six seeds each (scratch runs of the logic bench at
  28e7ac1), all ended at N, but 11 of 36 kept the flag up more than 210 us after the step and
  relocked 310 to 410 us after it. With the slide of 66a1311 the check slides after the first
  undecided read, and `make ring-steps` calls all 36 such steps, locking again 223 to 326 us from
  reset (`track-check-slide.md`).
- The flow's power replay covers 200 to 300 us, which is not a whole number of check intervals.
- The counter restarts from its gated state for each check; the model counts from the first edge
  and the check skips 8 cycles, but no transistor run has measured the restart.
- The long sweeps' counts of unended runs and false slips, and a sweep of the window error with the
  check, are left to those sweeps.
