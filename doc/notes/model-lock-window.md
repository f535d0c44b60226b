# Lock time and window error in the loop model

The model bench (`signoff sim signoff/yamtick.toml model --corner C`, schematic, logic with band
search and register block) missed both rows at every corner with the first tracking loop. Since
the loop tracks on the latest block (below), lock time is met at every corner and window error is
still missed with the placeholder sampler aperture. The ring and DAC are measured at the
corner; the phase noise is the design target of -100 dBc/Hz at 10 MHz as white FM, because the pn
bench does not feed the model yet. Each lock figure comes from 12 runs of 300 us (ratios 21.5, 23.0
and 24.0, seeds 1 to 4), and each window figure from 6 runs (seeds 11 and 12) at -85 dBc/Hz with at
least 1044 us of lock after the lock flag.

| Corner | lock_time | Runs that lock and hold | window_error | Windows, rms |
|---|---|---|---|---|
| tt, first run (seed 11 only) | 300 us | 9 of 12, 36.8 to 45.6 us | 144 kHz | 138923, 35.6 kHz |
| tt | 300 us | 10 of 12, 36.3 to 44.6 us | 161 kHz | 272369, 37.0 kHz |
| ss | 300 us | 9 of 12, 40.0 to 122.6 us | 157 kHz | 255403, 34.5 kHz |
| ff | 300 us | 10 of 12, 36.6 to 55.3 us | 147 kHz | 274778, 36.4 kHz |

The logic's loop filter then went to four registered stages (logic commit 0b5fdbd). The tt row
below is a new bench run, and the ss and ff rows rerun the model on the band tables that the runs
above fitted, with the same options, since the ring and DAC had not changed.

| Corner | lock_time | Runs that lock and hold | window_error | Windows, rms |
|---|---|---|---|---|
| tt | 300 us | 10 of 12, 36.3 to 47.5 us | 197 kHz | 263770, 37.2 kHz |
| ss | 300 us | 7 of 12, 41.1 to 74.0 us | 188 kHz | 275780, 37.8 kHz |
| ff | 300 us | 10 of 12, 36.6 to 58.6 us | 155 kHz | 276530, 37.2 kHz |

A run that does not hold does lock near 40 us, but its 10 us mean leaves 100 kHz again later in
the 300 us, so its lock time is the run length. At -85 dBc/Hz the lock flag rises between 44 and
288 us.

Without noise every run locks in 36 to 46 us with the tt counter figures, and the 10 us mean stays
within 4 to 7 kHz rms, which is the detector's quantisation. The noise is therefore what misses
both rows. With the loop open, white FM at -100 dBc/Hz gives a 10 us mean of 31.6 kHz rms, and the
closed loop only brings it to 25 to 30 kHz, so a run of 300 us sees the 3.5 sigma excursion that
takes a window past 100 kHz. At -85 dBc/Hz the 50 us windows show 31 to 42 kHz rms. A first-order
loop of 50 kHz bandwidth would give about 23 kHz rms there, so the tracking loop behaves as one of
about 20 kHz, below the 50 kHz that the review expected of it (DR5, DR6).

The sampler aperture adds to it, because a tap edge inside the aperture resolves either way. With
the tt band table of that run and both noise levels as above (ratios 21.5, 23.0 and 24.0, lock
seeds 1 to 4, window seeds 11 and 12):

| Aperture | Lock runs that do not hold | Window error, rms over all windows |
|---|---|---|
| 0 ps | 3 of 12 | 116 kHz, 26.8 kHz |
| 40 ps | 2 of 12 | 135 kHz, 27.0 kHz |
| 134 ps | 2 of 12 | 163 kHz, 36.3 kHz |

The tracking gain can be raised through GAIN without a change to the RTL, so we ran the same runs
with other gains (yt_model lock and window with `--register`, on the tt band table of the run after
the staged loop filter):

| GAIN | Track gain | Lock time, worst of 12 | 10 us rms, worst run | Window error, rms |
|---|---|---|---|---|
| 0xB341 (reset) | 3/2048 | 300 us, 2 runs do not hold | 32.0 kHz | 197 kHz, 37.2 kHz |
| 0xB441 | 4/2048 | 46.5 us | 26.9 kHz | 150 kHz, 33.9 kHz |
| 0xB641 | 6/2048 | 45.5 us | 24.4 kHz | 148 kHz, 32.1 kHz |
| 0xB841 | 8/2048 | 48.6 us | 25.9 kHz | no lock flag within 300 us at 21.5, seed 11 |

From 4/2048 every tt lock run holds, so the lock-time row would be met at tt with the placeholder
noise, but the window error stays near 150 kHz, and at 8/2048 the lock flag (LOCK_ENTER is about
150 kHz over the 3 us window) no longer rises in every run at -85 dBc/Hz. The rows stay missed
until the pn bench gives the fitted noise, and the tracking gain, its bandwidth and the lock
thresholds are for the logic to set from these figures.

## Why the tracking loop behaved as a slow one

We wrote the tracking loop's transfer function from the RTL as it stood. With the ring phase φ
in cycles at each update (every 40 reference cycles, T = 1 us), the window is
W = 1536·(φ_k − φ_(k−3)) in 1/256 sixth, and the accumulator takes K·W off the fine code at every
update, so the code is −1536·K·(φ_k + φ_(k−1) + φ_(k−2)). The new code reaches the DAC six
reference cycles after the sample (the retiming flop, the capture flop and the four filter stages),
a fraction δ = 0.15 of an update. The open loop is then

L(z) = G·(1 + z⁻¹ + z⁻²)·((1 − δ) + δ·z⁻¹) / (z − 1), with G = 1536·K·LSB·T.

The LSB near 920 MHz is 40.4 kHz in the tt band table (37.1 kHz at ss, 43.1 kHz at ff). The
figures below come from this expression, and the noise-equivalent bandwidth is that of the
first-order loop that leaves the same phase error from white FM.

| Track gain K | G at tt | Crossover | Phase margin | Noise-equivalent bandwidth |
|---|---|---|---|---|
| 3/2048 (reset) | 0.091 | 42 kHz | 65° | 28 kHz |
| 4/2048 | 0.121 | 55 kHz | 57° | 32 kHz |
| 6/2048 | 0.182 | 79 kHz | 43° | 36 kHz |
| 8/2048 | 0.242 | 100 kHz | 31° | 34 kHz |

The gain was not mis-scaled, since the crossover sat near the planned 50 kHz. The three-block
window in the loop path averages the phase over three updates, which delays the correction by one
update. The loop therefore suppressed noise like a first-order loop of 28 kHz, and a higher gain
spent phase margin instead of bandwidth. With white FM at -85 dBc/Hz this predicts 26.8 kHz rms
for the 50 us mean, which is what the model gave with the aperture at 0 ps (table above).

The model agrees with this response. `yt_model phase-step` (tt band table, 23.0, band 11, fine
code 609, noise off, aperture 0 ps, sampler delay 59.6 ps) shifted the phase by 2 and −2 sextants
at ten points 0.1 us apart within an update. The mean part of the step left after the step, with
the same mean from the difference equations above:

| Loop | 1 us | 2 us | 3 us | 5 us | 10 us |
|---|---|---|---|---|---|
| window, K = 3/2048, model | 0.96 | 0.85 | 0.65 | 0.27 | −0.05 |
| window, K = 3/2048, equations | 0.96 | 0.84 | 0.63 | 0.23 | −0.02 |
| latest block, K = 5/512, model | 0.73 | 0.25 | 0.03 | 0.04 | 0.05 |
| latest block, K = 5/512, equations | 0.74 | 0.27 | 0.07 | 0.00 | 0.00 |

The few hundredths left at 5 and 10 us with the new loop are the fine code's limit cycle of one
LSB, about ±0.2 sextant.

The rest of the window error comes with the sampler aperture. A tap edge within half the aperture
(0.37 sextant for 134 ps at 920 MHz) resolves either way, so a difference can read one sextant off
at each end. At -85 dBc/Hz the ring's own phase moves by 0.53 sextant rms in one reference period,
and together these push some differences past ±3 sextants, where the detector wraps them by a
whole ring cycle. The loop then follows a phase that is a cycle off, which shifts the mean over a
50 us window by 20 kHz. A simulation of the loop equations (scratch, G = 0.61, 1.3 ms at -85 dBc/Hz)
gave no wraps and 16.5 kHz rms (62 kHz worst) with a 0 ps aperture, and 17 to 22 wraps with
21 to 25 kHz rms (90 to 98 kHz worst) with 134 ps. The detector arithmetic stays as it is, so no
loop gain removes this part.

## Tracking on the latest block

The loop now integrates the sum of the latest block of 40 differences, which is the ring's phase
change since the previous update, so the code follows φ_k itself and L(z) = G·((1 − δ) + δ·z⁻¹) /
(z − 1). The window still feeds the lock monitor. With K = 5/512 (GAIN 0x9541):

| Corner, LSB | G | Crossover | Phase margin | Noise-equivalent bandwidth |
|---|---|---|---|---|
| tt, 40.4 kHz | 0.61 | 96 kHz | 68° | 63 kHz |
| ss, 37.1 kHz | 0.56 | 88 kHz | 70° | 60 kHz |
| ff, 43.1 kHz | 0.65 | 102 kHz | 66° | 66 kHz |

We chose a loop wider than 50 kHz on purpose. At a 50 kHz crossover (G = 0.3) the loop equations
give 22 kHz rms and about 85 kHz worst over 1.3 ms at -85 dBc/Hz even with an ideal sampler, while
G of 0.6 to 0.8 gives 16 to 17 kHz rms, close to the floor that a 1 us update leaves.

Runs of the model on the tt band table (yt_model lock and window with the model bench's options,
GAIN written with `--register`). The first three rows still had `COUNT_EDGE` at 0 and the lock
limits at 150 and 400 kHz.

| Track gain K | Lock time, worst of 12 | 10 us rms, worst run | Window error, rms |
|---|---|---|---|
| 5/512 | 58.7 us | 19.4 kHz | 133 kHz, 31.3 kHz |
| 7/512 | 60.7 us | 19.6 kHz | 121 kHz, 30.8 kHz |
| 9/1024 | 58.7 us | 21.4 kHz | 122 kHz, 31.9 kHz |
| 5/512, aperture 0 ps | | | 74.5 kHz, 17.5 kHz |
| 7/512, `COUNT_EDGE` 1 | | | 133 kHz, 31.1 kHz |
| 9/512, `COUNT_EDGE` 1 | | | 137 kHz, 33.4 kHz |
| 11/512, `COUNT_EDGE` 1 | | | 166 kHz, 32.5 kHz |
| 5/512, `COUNT_EDGE` 1, limits 200 and 600 kHz | 41.9 us | 21.2 kHz | 171 kHz, 36.2 kHz |

The 58.7 us runs chose band 12 for 24.0, whose fine code then left the middle range, so loss of
lock sent them back to the search. With `COUNT_EDGE` at 1 the same run chose band 13 at once, and
every tt run locked in 37.2 to 41.9 us. Above G of about 0.6 the window error no
longer falls, because the wraps set it, and the spread between seeds (worst 110 to 171 kHz at
the same gain) is larger than the gain's effect.

The lock monitor still judges the 3 us window. With the new loop that window carries about
270 kHz rms at -85 dBc/Hz and 56 kHz at -100 dBc/Hz (loop equations, 2 ms). At 150 kHz the lock
flag took up to 187 us to rise at -85 dBc/Hz, close to the 300 us that the window command allows,
so LOCK_ENTER is now 921 (200 kHz) and LOCK_EXIT 2765 (600 kHz). In the tt run above the flag rose
42 to 72 us after reset at -85 dBc/Hz.

## Model bench after the change

`signoff sim signoff/yamtick.toml model --corner C` (schematic, the bench's own ring and DAC runs,
placeholders as printed: aperture 134 ps, phase noise -100 dBc/Hz, start-up 2 us and 0.5 us),
with the latest-block loop at K = 5/512, lock limits of 200 and 600 kHz and `COUNT_EDGE` at 1:

| Corner | lock_time | Runs that lock and hold | 10 us rms, worst run | window_error | Windows, rms | Lock flag at -85 dBc/Hz |
|---|---|---|---|---|---|---|
| tt | 46.2 us | 12 of 12, 36.9 to 46.2 us | 19.1 kHz | 131 kHz | 285943, 30.5 kHz | 39 to 103 us |
| ss | 42.8 us | 12 of 12, 37.1 to 42.8 us | 20.2 kHz | 148 kHz | 285545, 31.5 kHz | 42 to 72 us |
| ff | 41.3 us | 12 of 12, 36.3 to 41.3 us | 19.2 kHz | 128 kHz | 286860, 30.1 kHz | 37 to 81 us |

Lock time is met at every corner with about 34 us of margin. The window error stays missed,
because of the detector's wraps with the 134 ps placeholder aperture. On the tt band table of that
run with the same options, only the aperture changed:

| Aperture | Window error | rms |
|---|---|---|
| 0 ps | 78 kHz | 17.5 kHz |
| 40 ps | 84 kHz | 17.9 kHz |
| 80 ps | 94 kHz | 20.1 kHz |
| 134 ps (bench) | 131 kHz | 30.5 kHz |

The samples are known only modulo a ring cycle, so no arithmetic after the samplers can undo a
wrap. A sampler whose aperture is a small fraction of the 181 ps sextant, as the architecture
plans, brought the row under 100 kHz at tt in these runs (80 ps and less). Under 70 kHz would take more than the loop can give at a 1 us
update. With a 0 ps aperture, K = 7/512 (G = 0.85) gave 74 kHz (16.1 kHz rms) and 15/1024
(G = 0.91) gave 75 kHz (15.8 kHz rms), against 78 kHz at 5/512, so we kept 5/512 for its phase
margin and its quieter lock window.

With more seeds on the same band tables and options (lock seeds 1 to 20, window seeds 11 to 30,
three ratios each), lock time is 48.3 us at tt, 42.8 us at ss and 43.8 us at ff, and every run
holds its lock. At -85 dBc/Hz the lock flag rises by 170 us in every run, and the worst window is
171 kHz at tt and 165 kHz at ff. At ss one run (23.0, seed 15) searched band 12, whose fine code
then settled near 885, ten codes inside the loss-of-lock limit. The noise took it out of range 13 us
after the lock flag, and the search relocked at band 13, so that run's windows reach 21.7 MHz. Band
12's mid-scale lies 14.2 MHz below the target and band 13's 8.5 MHz above, so the search's choice
between the two is a close call at -85 dBc/Hz. The next worst ss run gave 221 kHz. The bench's
seeds 11 and 12 do not meet that case.

## Model bench with the measured aperture and start-up

The model bench now measures the sampler aperture on one ref edge of the whole IP and takes the
start-up from `benches/startup.sh` at its corner. In the `.ci/run` of commit 76e9809 (schematic,
lock seeds 1 to 4, window seeds 11 and 12) both rows were met at every corner:

| Corner | Aperture | Start-up to 0.2 % | lock_time | window_error | Windows, rms |
|---|---|---|---|---|---|
| tt | 32.7 ps | 13.6 us | 69.5 us (24.0, seed 2) | 80.5 kHz | 287259, 18.1 kHz |
| ss | 38.1 ps | 12.8 us | 43.7 us | 80.4 kHz | 287204, 18.9 kHz |
| ff | 33.2 ps | 20.3 us | 42.1 us | 85.5 kHz | 288501, 18.0 kHz |

The lock time at tt has 10.5 us of margin and the window error 14.5 to 19.6 kHz. Both still rest on
white FM at the -100 dBc/Hz design target (raised to -85 dBc/Hz for the window row) rather than on
the pn bench's profile, whose 1/f^3 part from the bias is not injected yet.

## Updates every 20 cycles

The loop now updates every 20 cycles (0.5 us) at K = 5/256 (GAIN 0x8541), the same G per update
(`loop-margins.md`). With the same 150 ns of delay, δ = 0.3 of an update, L(z) above gives
(computed from the formula, not simulated):

| Corner, LSB | G | Crossover | Phase margin |
|---|---|---|---|
| tt, 40.4 kHz | 0.61 | 190 kHz | 63° |
| ss, 37.1 kHz | 0.56 | 175 kHz | 65° |
| ff, 43.1 kHz | 0.65 | 202 kHz | 61° |
