# Lock time and window error in the loop model

The model bench (`signoff sim signoff/yamtick.toml model --corner C`, schematic, logic with band
search and register block) misses both rows at every corner. The ring and DAC are measured at the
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
