# Lock time and window error in the loop model

The first runs of the model bench (`signoff sim signoff/yamtick.toml model --corner tt`, schematic,
logic with band search and register block) miss both rows at tt. The ring and DAC are measured at
the corner; the phase noise is the design target of -100 dBc/Hz at 10 MHz as white FM, because the
pn bench does not feed the model yet.

| Row | Figure at tt | Runs |
|---|---|---|
| lock_time | 300 us (no lock that holds) | 12 runs of 300 us, ratios 21.5, 23.0 and 24.0, seeds 1 to 4. Nine lock in 36.8 to 45.6 us; in three the 10 us mean leaves 100 kHz again later |
| window_error | 144 kHz | ratios 21.5, 23.0 and 24.0, seed 11, -85 dBc/Hz, 1.1 to 1.26 ms of lock each, 138923 windows, 35.6 kHz rms |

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

The tracking gain can be raised through GAIN without a change to the RTL, so we ran the same lock
runs with other gains (yt_model lock with `--register`, tt band table of that bench run):

| GAIN | Track gain | Lock time, worst of 12 | 10 us rms |
|---|---|---|---|
| 0xB341 (reset) | 3/2048 | 2 runs do not hold | 25 to 30 kHz |
| 0xB441 | 4/2048 | 42.1 us | 23 to 28 kHz |
| 0xB641 | 6/2048 | 41.3 us | 22 to 26 kHz |
| 0xB841 | 8/2048 | 41.1 us | 21 to 27 kHz |
| 0xAC41 | 12/1024 | no run locks | |

At 4/2048 and above every tt run holds its lock, but at -85 dBc/Hz the lock flag then fails to rise
within 300 us in some runs (LOCK_ENTER is about 150 kHz over the 3 us window), so the window error
cannot be judged. The rows stay missed until the pn bench gives the fitted noise, and the tracking
gain and lock thresholds are for the logic to set from these figures.
