# Band hop in Track

In Track the logic now follows the ring across a band edge instead of calling the lock lost. When a
tracking update takes the fine code above 895 and band 31 is not in use, the band moves up by one and
the fine code down by `BAND_HOP` (392). Below 128 and above band 0 the band moves down and the fine
code up. Both codes change on the same clock edge, one reference period after the update's code
reached the DAC, and the next update comes 39 periods later. The detector and the lock monitor are
not cleared, so the phase state and the lock runs carry on. The accumulator is reloaded with the new
code, which drops its fraction of under one LSB. The ring then moves only by the difference between
`BAND_HOP` and the real band step, which the loop takes as a small frequency step.

For that one reference period the DAC sees the code that the update asked for, up to 1023, in the old
band. That is a valid code, so the ring runs at the frequency the loop wanted until the hop.

The old rule still holds past the ends. A fine code above 895 in band 31 or below 128 in band 0 is a
loss of lock, and so is any exit with coarse_manual set. When a RATIO write or a loss from the lock
monitor falls in the same cycle, that takes precedence and no hop is made. Acquire has no window
check, so a code that acquisition leaves outside the window hops on the first tracking update.

## Choice of BAND_HOP

Coarse and fine cells share one vbp, so the band step in fine codes is the ratio of a coarse cell's
current to a fine LSB and is fixed to first order. The CI model bench's tables (commit 115e581,
`model/CORNER/bands.txt`) give these steps, counted as the fine code at which the next band matches
fine 896 of this one, or the reverse from fine 127:

| Corner | Trim | Bands 8 to 22 | Bands 0 to 31 | Fine LSB |
|---|---|---|---|---|
| tt | 4 | 385 to 409 | 382 to 411 | 35 to 47 kHz |
| ss | 5 | 367 to 388 | 365 to 398 | 33 to 44 kHz |
| ff | 2 | 395 to 419 | 394 to 419 | 36 to 46 kHz |

392 lies in the middle of the whole spread, so the worst mismatch is 27 codes at either end, about
1.1 MHz at ss and ff. Within one corner the bands scatter by about ±12 codes, which no fixed value
can remove.

We kept it a parameter and added no register. The spread is a corner effect, and nothing on the chip
measures it, so every user would leave a register at its reset value.

The margin is small. We rebuilt the model with other values, by hand from scripts that were not
kept (the runs' commit is not recorded), and ran the logic bench and the supply steps below. The
logic bench counts a false lock when the 1 us mean lies more than 1 MHz off with the lock flag up,
which a hop does for about a microsecond when it misses by some 25 codes.

| BAND_HOP | Logic bench failures | False locks | Supply step runs that drop the flag |
|---|---|---|---|
| 365 | 7 | tt and ff drifts and drift_past_top, 1.07 to 1.77 MHz | 12 of 24 |
| 380 | 1 | drift_up_ff, 1.15 MHz | 12 of 24 |
| 392 | 0 | none | 13 of 24 |
| 405 | 1 | drift_down_ss, 1.14 MHz | 14 of 24 |
| 420 | 6 | tt and ss drifts and drift_past_top, 1.01 to 1.65 MHz | 14 of 24 |

The twelve runs that drop the flag at every value are the vdda steps, which drop it without a hop
too. The rest are vddb +90 mV steps at ss, whose hop from band 22 to 23 at trim 4 is 370 codes.

## Figures

The supply command of the loop model presets Track at the worst-placed code for 23.0 (band 15 fine
139 at tt, band 22 fine 871 at ss, band 7 fine 220 at ff, all at trim 4) and steps each supply by
90 mV in 1 us, holds 100 us and steps back. The runs use the CI model bench's tables and figures at
each corner, with 141.9 ppm/mV on vdda and -16.2 ppm/mV on vddb at every corner, and seeds 21 and
22. The model of a9f454d is compared with that of the logic of commit 2510ab1. Slips and windows are
the worse seed. The runs are `yt_model supply` by hand, from a script that was not kept.

| Corner | Step | Slip before (cycles) | Slip after (cycles) | Worst 50 us window before | After | Search restarts before | After |
|---|---|---|---|---|---|---|---|
| tt | vdda +90 mV | -874.6 | 19.4 | 20407 kHz | 401 kHz | 4 | 0 |
| tt | vddb +90 mV | -2.2 | -2.2 | 56 kHz | 56 kHz | 0 | 0 |
| tt | vdda -90 mV | -20.1 | -20.1 | 413 kHz | 413 kHz | 0 | 0 |
| tt | vddb -90 mV | -971.3 | 2.1 | 20623 kHz | 55 kHz | 2 | 0 |
| ss | vdda +90 mV | 24.4 | 24.4 | 490 kHz | 490 kHz | 0 | 0 |
| ss | vddb +90 mV | -2092.1 | -4.2 | 41855 kHz | 95 kHz | 2 | 0 |
| ss | vdda -90 mV | -2223.6 | -26.2 | 44500 kHz | 537 kHz | 4 | 0 |
| ss | vddb -90 mV | 3.2 | 3.2 | 68 kHz | 68 kHz | 0 | 0 |
| ff | vdda +90 mV | -260.7 | 14.8 | 6753 kHz | 321 kHz | 2 | 0 |
| ff | vddb +90 mV | -1.8 | -1.8 | 46 kHz | 46 kHz | 0 | 0 |
| ff | vdda -90 mV | -16.0 | -16.0 | 333 kHz | 333 kHz | 0 | 0 |
| ff | vddb -90 mV | 1.9 | 1.9 | 45 kHz | 45 kHz | 0 | 0 |

No step restarts the search any more, and the steps that hop now slip about as much as a step from
the middle of the window (19.6 cycles at tt in `supply-step-lock.md`). supply_step_held stays 0 at
every corner, because the lock monitor still drops the flag for a few microseconds at each edge of
a 90 mV vdda step (about 12 MHz at tt), with or without a hop. That limit belongs to the supply pushing,
not to the window. The hop costs the flag once: at ss the vddb +90 mV step with seed 22 hops from
band 22 to 23, where the step is 370 codes at trim 4. The 0.7 MHz left over adds to the 1.3 MHz step
and the flag drops for a moment, where seed 21 keeps it. The ramps of both supplies are unchanged
(0.41, 0.32 and 0.54 mV/us at tt, ss and ff for every 50 us window within 100 kHz), because they
start at a code that never reaches an edge.

The same runs with the DAC step responses of the dac_response bench (tables of
`benches/dac_response.sh` at commit 1972679 with local changes that were not committed) give the
same picture. No search restarts after the hop, and the vdda +90 mV slips are 19.4, 25.0 and 14.8
cycles at tt, ss and ff. The coarse response, with its 10 % left after 20 ns and the -1 % from the
filter's bypass after 13 us, rides along with the fine step of the hop.

`yt_model lock` and `yt_model window` with the options of the model bench give the same figures
before and after at every corner (lock_time_us 50.925, 51.275 and 49.95, window_err_khz 98.27, 78.08
and 78.27 at tt, ss and ff), since no run there leaves the window.

In the logic bench the drift cases of 2.5 % over 1 ms hop once. The worst 1 us mean error in the
6 us after the hop, for the drift down and up, is 0.25 and 0.14 MHz at tt with noise (0.11 and 0.09
MHz without), 0.71 and 0.41 MHz at ss, and 0.34 and 0.51 MHz at ff. The lock flag stays up in all of
them. The traces were not kept in the project. A drift of -25 % at 24.0 hops 14 times up
to band 31 and then loses the lock as before.

## Limits

A hop whose band step differs from 392 by more than about 25 codes leaves the 1 us mean above
1 MHz for about a microsecond with the lock flag up, which the logic bench counts as a false lock.
The tt table at trim 3 has 416 codes from band 4 to band 3, and the drift_past_bottom case is a
listed miss for its 1.24 MHz there. The logic bench's own tables (`bands_tt.txt`, `bands_ss.txt`,
`bands_ff.txt`) come from an earlier DAC with a band step of 516 to 642 codes, where a hop lands
9 MHz off, so the drift cases moved to the CI tables.

Each hop bypasses the DAC's gate filter for one timer period (11.4 to 22.1 us at ff to ss,
`dac-flicker-noise.md`), so the cells carry the bias noise unfiltered for that time. The model takes
the coarse step's response but not this noise.

A RATIO write whose predicted code lies outside 128 to 895 still restarts the search
(write_step_and_back). The same hop could be applied to the prediction, which would take such a
write into Acquire in the neighbouring band.
