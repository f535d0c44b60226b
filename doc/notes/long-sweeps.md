# Long sweeps of the loop model

The model rows of CI (lock time and window error) come from a few fixed seeds: lock time from
ratios 21.5, 23.0 and 24.0 with seeds 1 to 4, window error from the same ratios with seeds 11 and
12. The long sweeps rerun the loop model on the tables that the model bench fitted, over every 16th
ratio word from 5504 to 6144 (41 words) and many more seeds, and give the distribution of each
figure, its worst run and the runs that fail. They run outside CI as make targets.

## Targets

| Target | What it runs | Results |
|---|---|---|
| `make sweep-fit` | `signoff sim signoff/yamtick.toml model` at tt, ss, ff, ss at -40 C (`--at temp=-40`) and ff at 85 C and 1.71 V (`--at temp=85 --at vdd=1.71`), one after another with `YT_JOBS=SWEEP_JOBS` | `SWEEP_FITS/fit_NAME` and its log |
| `make sweep-lock` | lock time of every (ratio, seed), 41 words, seeds 101 to 108, at each fit | `SWEEP_RESULTS/NAME/lock` |
| `make sweep-window` | window error of every (ratio, seed), 41 words, seeds 201 to 260, at each fit | `SWEEP_RESULTS/NAME/window` |
| `make sweep-table` | the summary table of both | `SWEEP_RESULTS/summary.txt` |
| `make sweep` | sweep-lock, sweep-window and sweep-table | |
| `make dac-mismatch` | `signoff sim signoff/yamtick.toml dac --corner tt --samples 300 -j SWEEP_JOBS` | `build/dac-mismatch` |

The make variables are `SWEEP_MODEL` (the model binary, `build/model/yt_model` by default, so a
baseline binary can be swept on the same fits), `SWEEP_FITS` (`build/sweep`), `SWEEP_RESULTS`
(`build/sweep/results`), `SWEEP_JOBS` (3), `SWEEP_CONDITIONS` (`tt ss ff ss_cold ff_hot`),
`SWEEP_RATIOS` and `SWEEP_WINDOW_RATIOS` (the 41 words), `SWEEP_LOCK_SEEDS`, `SWEEP_WINDOW_SEEDS`
and `SWEEP_KINDS` (the kinds that the table expects).

Each run is one model invocation for one ratio and one seed, run `SWEEP_JOBS` at a time from the
fit's run folder (`benches/sweep.sh`). The loop options and the noise come from the
`model_options.txt` that the model bench writes beside its `bands.txt`, so a sweep runs exactly the
model of the CI row. A lock run uses the fitted noise and 300 us, as the bench does. A window run
raises the noise to -85 dBc/Hz at 10 MHz where the fitted one is lower and moves the flicker corner
down by the same factor, as `benches/model.sh` does, and judges every 50 us window of at least
1000 us from the lock flag's first rise. Each run's output, stderr and exit code are kept, and the
`sweepstats` tool (`tools/README.md`) turns them into the worst run, the nearest-rank 99th
percentile and the mean of each run's figure, the count above the row's limit (80 us, 100 kHz), and
the counts. A lock run that does not hold prints the run length (300 us) and is judged at it. A
window run whose lock flag never rises is counted as unheld. Any other failed run, a missing or
garbled figure, or an unparsed line fails the sweep, so no run is dropped. Every figure of a run
named `*_runs` or `false_slips` is summed over the sweep.

Checked against CI: the sweep script with the CI's ratios and seeds on the tt fit below gives the
model bench's own figures, 58.725 us (6144, seed 2) and 72.514 kHz (5888, seed 11).

## Run time

One lock run (300 us) takes 0.13 s of one core, and one window run (1300 us of loop, 1000 us of
them after the lock flag) 0.9 to 1.4 s: the model of commit ae40796 on the ss fit, ten lock runs and
five window runs at 5888, user time from `/usr/bin/time` on the shared machine. Run one at a time
by the sweep script, 328 lock runs took about 2 minutes of wall time (0.37 s each) and 1640 window
runs 2036 s (1.24 s each). The full plan, 41 words with 60 seeds at 5 conditions, is 12300 window
runs, about 4 hours of one core, and 1640 lock runs, about 4 minutes.

## Baseline: the design of commit ae40796

The fits are the model bench runs of `make sweep-fit` at commit ae40796, that is
`signoff sim signoff/yamtick.toml model --corner C [--at temp=..] [--at vdd=..]` at each condition.
Their own CI-seed rows and fitted sampler figures:

| Condition | Aperture | Hold lag | Fitted noise at 10 MHz | lock_time (12 runs) | window_error (6 runs) |
|---|---|---|---|---|---|
| tt | 54.0 ps | 42.8 ps | -109.4 dBc/Hz | 58.73 us | 72.51 kHz |
| ss | 59.8 ps | 64.3 ps | -111.2 dBc/Hz | 67.30 us | 76.13 kHz |
| ff | 47.3 ps | 30.4 ps | -109.5 dBc/Hz | 53.50 us | 70.23 kHz |
| ss, -40 C | 63.4 ps | 70.6 ps | -110.0 dBc/Hz | 55.00 us | 66.28 kHz |
| ff, 85 C, 1.71 V | 51.6 ps | 37.3 ps | -111.1 dBc/Hz | 61.55 us | 72.27 kHz |

The sweeps ran the model of commit ae40796 (`SWEEP_MODEL` set to it) on those fits, with the sweep
targets of this note's commit and `SWEEP_JOBS=1`.

### Lock time

`make sweep-lock` (41 words, seeds 101 to 108, 328 runs at each condition):

| Condition | Worst | Ratio, seed | p99 | Mean | Above 80 us | Runs that never hold |
|---|---|---|---|---|---|---|
| tt | 59.40 us | 6096, 103 | 58.88 us | 54.11 us | 0 | 0 |
| ss | 70.10 us | 6128, 104 | 68.30 us | 59.79 us | 0 | 0 |
| ff | 53.27 us | 5504, 102 | 53.00 us | 50.35 us | 0 | 0 |
| ss, -40 C | 56.10 us | 5760, 105 | 55.60 us | 50.68 us | 0 | 0 |
| ff, 85 C, 1.71 V | 64.25 us | 5648, 108 | 63.67 us | 57.78 us | 0 | 0 |

Every one of the 1640 runs locks and holds, with 9.9 us of margin at the worst, ss at 6128. The
model of commit ae40796 prints no `unended_runs` or `false_slips`, so those counts are not yet
measured.

### Window error

The full plan (60 seeds at every word) did not fit beside the other work on one core, so the
window sweep ran in two parts. The first has the full 60 seeds (201 to 260) at the three ratios of
the CI row, which are the words that the review found worst (5504 for ff and 21.5, 5888 for ss
and 23.0): `make sweep-window SWEEP_WINDOW_RATIOS=5504,5888,6144`.

| Condition | Worst | Ratio, seed | p99 | Mean | Above 100 kHz | Never locked |
|---|---|---|---|---|---|---|
| tt | 89.53 kHz | 5504, 222 | 87.82 kHz | 62.09 kHz | 0 of 180 | 0 |
| ss | 87.26 kHz | 5504, 225 | 86.76 kHz | 62.46 kHz | 0 of 180 | 0 |
| ff | 103.37 kHz | 5504, 259 | 97.19 kHz | 60.64 kHz | 1 of 180 | 0 |
| ss, -40 C | 84.92 kHz | 6144, 249 | 84.32 kHz | 62.87 kHz | 0 of 180 | 0 |
| ff, 85 C, 1.71 V | 82.20 kHz | 6144, 221 | 81.83 kHz | 62.68 kHz | 0 of 180 | 0 |

The worst of 60 seeds at each of those words:

| Condition | 5504 (21.5) | 5888 (23.0) | 6144 (24.0) |
|---|---|---|---|
| tt | 89.53 kHz | 78.48 kHz | 87.82 kHz |
| ss | 87.26 kHz | 81.20 kHz | 75.89 kHz |
| ff | 103.37 kHz | 76.29 kHz | 97.19 kHz |
| ss, -40 C | 83.19 kHz | 82.64 kHz | 84.92 kHz |
| ff, 85 C, 1.71 V | 81.83 kHz | 81.72 kHz | 82.20 kHz |

The second part covers all 41 words with seeds 201 to 208 (`make sweep-window
SWEEP_WINDOW_SEEDS=201,...,208`, 328 runs at each condition):

| Condition | Worst | Ratio, seed | p99 | Mean | Above 100 kHz | Never locked |
|---|---|---|---|---|---|---|
| tt | 80.13 kHz | 5504, 203 | 74.47 kHz | 57.19 kHz | 0 | 0 |
| ss | 84.21 kHz | 5968, 203 | 81.61 kHz | 57.91 kHz | 0 | 0 |
| ff | 84.39 kHz | 5728, 204 | 75.85 kHz | 57.97 kHz | 0 | 0 |
| ss, -40 C | 107.97 kHz | 5808, 204 | 78.95 kHz | 57.10 kHz | 2 | 0 |
| ff, 85 C, 1.71 V | 81.72 kHz | 5632, 203 | 75.98 kHz | 58.79 kHz | 0 | 0 |

A third part adds seeds 209 to 212 at all 41 words (`make sweep-window
SWEEP_WINDOW_SEEDS=209,210,211,212`, 164 runs at each condition), and none of its runs crosses
100 kHz:

| Condition | Worst | Ratio, seed | p99 | Mean | Above 100 kHz | Never locked |
|---|---|---|---|---|---|---|
| tt | 80.40 kHz | 6096, 210 | 78.42 kHz | 56.50 kHz | 0 | 0 |
| ss | 73.16 kHz | 5984, 209 | 72.53 kHz | 55.96 kHz | 0 | 0 |
| ff | 67.72 kHz | 5712, 211 | 67.04 kHz | 56.13 kHz | 0 | 0 |
| ss, -40 C | 83.81 kHz | 5632, 209 | 70.88 kHz | 55.41 kHz | 0 | 0 |
| ff, 85 C, 1.71 V | 75.60 kHz | 6144, 209 | 74.73 kHz | 57.16 kHz | 0 | 0 |

Over the three parts, 3360 window runs, the worst window is 108.0 kHz (ss at -40 C), 103.4 kHz (ff),
89.5 kHz (tt), 87.3 kHz (ss) and 82.2 kHz (ff at 85 C and 1.71 V). Not run: the 60 seeds at the
other 38 words, and seeds beyond 212 there.

On the design as it stands the window-error row is missed for some seeds: 3 of the 3360 window
runs cross 100 kHz, at ff and 21.5 (103.4 kHz, seed 259) and at ss at -40 C and 22.6875 and 22.3125
(108.0 and 101.7 kHz, seeds 204 and 203). The worst windows do not lie only at the CI's ratios, and
the design target of a sweep worst of at most 85 kHz is missed at every condition but ff at 85 C
and 1.71 V. Every run locked its flag within 300 us, and the mean of each run's worst window lies
between 55 and 63 kHz everywhere, so the misses are a thin tail. The three crossing runs were
rerun with the sampler aperture set to 30 ps in place of the fitted one (the model of commit
ae40796 with each run's own arguments from the sweep): 57.2, 51.0 and 61.3 kHz. The tail is thus
the one that the review traced to whole-cycle wraps of single differences, and it goes with the
aperture. The lock flag rises a few microseconds earlier or later with the aperture, so the reruns
are not the same trajectories.

## The release design: the detector's wrap-point rule and the integer check in Track

The same sweeps were run on the logic of commit 3ba0d31 (the merge of the detector's wrap-point rule,
`detector-wraps.md`, with the Acquire restarts and the integer check in Track, `every-mode-ends.md`),
on the same fits, since neither change moves an analog block. The commands were those of the
baseline with that build as `SWEEP_MODEL` and `SWEEP_JOBS=5`: `make sweep-lock`, `make
sweep-window SWEEP_WINDOW_RATIOS=5504,5888,6144` and `make sweep-window
SWEEP_WINDOW_SEEDS=201,...,208`, each followed by `make sweep-table`. The window runs judge every 50
us window with the integer check running.

| Condition | Lock time, 328 runs: worst / p99 / mean | Window, 60 seeds at 21.5, 23.0, 24.0: worst (ratio, seed) / p99 / mean | Window, 41 words, seeds 201 to 208: worst (ratio, seed) / p99 / mean |
|---|---|---|---|
| tt | 59.40 / 58.88 / 54.11 us | 72.15 kHz (5888, 252) / 70.58 / 56.57 | 83.81 kHz (6048, 205) / 77.64 / 58.66 |
| ss | 70.10 / 68.30 / 59.79 us | 72.44 kHz (5504, 252) / 70.07 / 56.55 | 80.19 kHz (5664, 203) / 77.75 / 59.22 |
| ff | 53.27 / 53.00 / 50.35 us | 71.15 kHz (5504, 252) / 69.52 / 56.49 | 81.45 kHz (5600, 206) / 76.21 / 58.90 |
| ss, -40 C | 56.10 / 55.60 / 50.68 us | 72.42 kHz (5504, 252) / 70.23 / 55.38 | 93.78 kHz (5600, 208) / 88.72 / 58.96 |
| ff, 85 C, 1.71 V | 64.25 / 63.67 / 57.78 us | 72.91 kHz (6144, 214) / 71.37 / 57.60 | 87.99 kHz (6048, 203) / 79.36 / 59.75 |

No run of the 4180 crosses 100 kHz or 80 us, every run locks and holds, and every run prints
`unended_runs 0` and `false_slips 0`. Lock time is the same run for run as the baseline's, because
at the fitted noise no difference reaches the wrap point and the first integer check in Track comes
after the lock time is judged. At the three ratios of the CI row the worst of 180 runs falls from 82
to 103 kHz to 71 to 73 kHz at every condition. Over every 16th word with eight seeds the worst falls
at ss, -40 C (108.0 to 93.8 kHz), and rises at tt (80.1 to 83.8 kHz) and at ff, 85 C, 1.71 V (81.7 to
88.0 kHz), so the design target of 85 kHz is met at tt, ss and ff and missed at both crossings.

The worst run at ss, -40 C (5600, seed 208) reads 58.4 kHz on the baseline logic, 58.8 kHz with
only the integer check, 83.1 kHz with only the wrap-point rule and 93.8 kHz with both (the builds
of ae40796, the two branches and 3ba0d31 on the same arguments). A reading at the wrap point that
keeps its midpoint costs up to half a cycle, about 10 kHz in a 50 us window, in a random direction,
and the trajectories part after the first one, so a single run can lose as well as gain. The
60-seed sweep over all 41 words (12300 window runs, about 4 core hours) was not run on either
design.

## The integer check's slide (66a1311)

The logic of 66a1311 replaces the integer check's sweep in Track by a slide of the loop's phase
(`track-check-slide.md`), and the model bench's start-up follows the measured DAC current since
d59a6f7. The sweeps ran on new fits: the model bench at 66a1311 at tt, ss and ff (`signoff sim
signoff/yamtick.toml model --corner tt,ss,ff`, its folders copied to `build/sweep/fit_NAME`) and
at 646a619 at ss, -40 C and ff, 85 C, 1.71 V (`signoff sim ... model` with the `--at` of
`sweep-fit`, the same bench), with `make sweep-lock`, `make sweep-window
SWEEP_WINDOW_RATIOS=5504,5888,6144` and `make sweep-window SWEEP_WINDOW_SEEDS=201,...,208`, each
with `SWEEP_JOBS=8` and followed by `make sweep-table`.

| Condition | Lock time, 328 runs: worst (ratio, seed) / p99 / mean | Window, 60 seeds at 21.5, 23.0, 24.0: worst (ratio, seed) / p99 / mean | Window, 41 words, seeds 201 to 208: worst (ratio, seed) / p99 / mean |
|---|---|---|---|
| tt | 59.48 us (6128, 108) / 59.25 / 54.12 | 80.10 kHz (6144, 238) / 70.84 / 56.36 | 83.77 kHz (5936, 207) / 77.60 / 59.02 |
| ss | 70.25 us (6128, 104) / 68.80 / 59.07 | 71.22 kHz (6144, 217) / 70.88 / 57.17 | 82.83 kHz (5856, 207) / 77.18 / 59.79 |
| ff | 53.33 us (5504, 108) / 53.23 / 50.53 | 73.07 kHz (5504, 243) / 71.02 / 56.44 | 90.60 kHz (5600, 208) / 77.78 / 58.33 |
| ss, -40 C | 55.88 us (5760, 103) / 55.52 / 50.90 | 68.09 kHz (5504, 244) / 66.43 / 55.06 | 78.40 kHz (5664, 206) / 73.83 / 58.11 |
| ff, 85 C, 1.71 V | 63.95 us (5664, 108) / 63.62 / 58.03 | 79.77 kHz (6144, 252) / 70.91 / 58.10 | 81.13 kHz (6048, 203) / 76.72 / 60.37 |

All 4180 runs lock and hold, none crosses 80 us or 100 kHz, and every run prints `unended_runs 0`
and `false_slips 0`. The design target of a sweep worst of 85 kHz is met at tt, ss and both
crossings and missed at ff (90.60 kHz, 21.875, seed 208). The fits differ from those above (start-up
and logic), so these figures are not compared run for run with the earlier ones.

## DAC mismatch

`make dac-mismatch` runs the dac bench at tt with 300 mismatch samples,
`signoff sim signoff/yamtick.toml dac --corner tt --samples 300 -j 2`, on the design of commit
ae40796. Its samples are the same draws as CI's 30 (sample 25 gives 4.38 nA in both). Each sample
takes 0.38 to 0.81 core minutes (the bench's own `bench_core_min`), about two core hours for all 300.

| Figure | Nominal | Over 300 samples |
|---|---|---|
| Least fine step (`fine_step_min_na`) | 5.27 nA at code 944 | 3.50 nA, sample 41 at code 432 (0.65 of that sample's mean step); mean 4.88 nA, sigma 0.34 nA |
| Mean fine step (`fine_lsb_na`) | 5.45 nA | 5.01 to 5.89 nA |
| Largest fine step (`fine_step_max_na`) | 5.55 nA | 5.43 to 6.88 nA |
| Carry step, least (`carry_step_min_lsb`) | 1.017 LSB | 0.947 to 1.127 LSB |
| Basis check error | 0.001 LSB | -0.042 to 0.045 LSB |
| Codes solved with stepping | 0 | 0 |

Every sample is monotonic, so `dac_monotonic_mismatch` is met over 300 samples with 3.50 nA as its
least step, against 4.38 nA (sample 25) over CI's 30. The next least are 3.78 nA (sample 203) and
3.84 nA (sample 75).
