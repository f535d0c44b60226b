# Integer check in Track: the slide

## Fault

The lock-time row (at most 80 us until the 10 us mean stays within 100 kHz) failed at ss. In the
model bench at d59a6f7, ratio 24.0 seed 2 held no lock for 100 us within its 300 us run. Over seeds
1 to 60 at 21.5, 23.0 and 24.0 (180 runs a corner), 2 runs at ss held no lock (24.0, seeds 2 and 18)
and none at tt or ff. The row `lock_time_seeds` (6d0cd97) runs those 180 runs at each corner in
the model bench. At 6d0cd97, with the logic of 219e233, `signoff sim signoff/yamtick.toml model
--corner ss` gave it 300 us at ss, missed, with the same two runs unheld.

## Cause

In Track the check read the counter for 24 cycles at the held phase. When a slip was suspected (a
lock-monitor window above LOCK_EXIT, or three plain reads in a row that decided nothing), it swept
the fine code by +12, 0, -12 and 0 LSB for 32 cycles each with the counter on for 160 cycles, and it
doubled the offset after a sweep that decided nothing. At an integer ratio the sampled phase repeats
every cycle, so a phase held where no pair can be read gives undecided reads at every interval,
and the check sweeps regularly. Both parts move the ring's phase against the reference, and a 10 us
mean moves by that phase change over 10 us:

- the sweep swings the phase by 0.23 to 0.28 ring cycles either way within about a microsecond
  (twice that when doubled), 23 to 56 kHz on a 10 us mean;
- the counter runs the ring 256 ppm fast at ss (`count_shift_ppm`, about 245 kHz), which the
  loop takes out within its time constant of 0.84 us, leaving the phase about 0.2 cycles ahead
  for as long as the counter runs, about 20 kHz on a 10 us mean.

The two add in the sweep's first quarter, on top of the noise's own 10 us error.

To tell the parts apart, the logic of 219e233 was built outside the project with one parameter
changed at a time (`SWEEP_OFFSET` 0, or `CHECK_INTERVAL` 65536 so that no check runs in 300 us),
and `yt_model` ran the 180 lock runs at each corner, with `--count-shift-ppm 0` for the runs without
the counter's shift, on the tables of `signoff sim signoff/yamtick.toml model --corner tt,ss,ff` at
219e233. A script outside the project took each run's trace (`yt_model trace`, 1 us means) and
found the worst 10 us mean among windows that end after 80 us and hold a microsecond with the
counter on. The worst at ss, over 60 seeds at each ratio:

| Logic at ss | 21.5 | 23.0 | 24.0 |
|---|---|---|---|
| sweep and counter shift (219e233) | 77.4 kHz | 77.2 kHz | 101.7 kHz |
| counter shift taken out | 52.8 kHz | 54.7 kHz | 61.2 kHz |
| sweep offsets at 0 | 60.8 kHz | 65.6 kHz | 64.5 kHz |
| both taken out | 48.3 kHz | 54.7 kHz | 46.6 kHz |
| the slide of 66a1311 | 58.5 kHz | 53.6 kHz | 49.4 kHz |
| windows with the counter off, 219e233 | 47.2 kHz | 56.4 kHz | 53.3 kHz |

With no check at all the 180 lock runs at ss all hold, the latest at 68.7 us. At tt and ff the
windows with the counter on reached 66.3 kHz at most on 219e233.

## Attempt 1: the slide (kept, 66a1311)

The check still reads 24 cycles at the held phase and judges there when it has `SLIP_PAIRS` pairs.
With fewer, it turns the counter off and slides the loop's phase: `SLIDE_STEP` (8) q8 sixths are
added to each tracking sum for `SLIDE_UPDATES` (64) updates, so the loop settles with the ring
8/256 sextant further behind at every update and holds it two sextants behind after 32 us. That is
2/6 of a cycle in 32 us, 10.4 kHz on any 10 us mean. The counter then reads again and the check is
judged at the end of the interval. The phase stays where the slide leaves it, so at an integer ratio
the later plain reads decide with no slide. A read after the slide that decides nothing leaves the
next interval to slide two sextants more. The suspicion, the doubled offset, the hold of band hops
during the sweep and the lock monitor's `excess_window` output went with the sweep. The slip rule is
the same: more than half of at least four pairs over, or under. `doc/registers.md` describes the
check.

The counter's own shift is not compensated. Over the 32 cycles of a read the loop lets the phase
run ahead by at most about 0.13 cycles at ss, about 13 kHz on a 10 us mean, against about 20 kHz
over the sweep's 160 cycles.

## Results at 66a1311

`signoff sim signoff/yamtick.toml model --corner tt,ss,ff`:

| | tt | ss | ff |
|---|---|---|---|
| `lock_time`, 12 runs | 59.8 us | 67.85 us | 53.1 us |
| `lock_time_seeds`, 180 runs, unheld | 59.8 us, 0 | 68.7 us, 0 | 54.1 us, 0 |
| `window_error`, 6 runs at -85 dBc/Hz | 62.2 kHz | 67.7 kHz | 55.8 kHz |
| `supply_step` | 1 | 1 | 1 |
| `startup_current` | 0.066 % | 0.082 % | 0.038 % |

Before (d59a6f7): `lock_time` 59.8, 300 and 53.1 us; `window_error` 59.8, 61.0 and 56.9 kHz.

`yt_model window` on those tables, 1 ms runs at 21.5, 23.0 and 24.0, before (the logic of 219e233)
and after, with no slip and no unended run in either:

| | tt | ss | ff |
|---|---|---|---|
| worst 50 us window, 90 runs at -85 dBc/Hz (seeds 11 to 40), 219e233 | 76.9 kHz | 70.8 kHz | 67.9 kHz |
| the same, 66a1311 | 74.4 kHz | 74.0 kHz | 72.7 kHz |
| counter duty in Track, fitted noise (24 runs, seeds 11 to 18), 219e233 | 0.92 % | 0.95 % | 0.96 % |
| the same, 66a1311 | 0.96 % | 0.96 % | 0.98 % |
| counter duty in Track, 90 runs at -85 dBc/Hz, 219e233 | 1.06 % | 1.10 % | 1.13 % |
| the same, 66a1311 | 0.91 % | 0.92 % | 0.91 % |

The 90-run worst windows moved by -2.5 to +4.8 kHz, within the spread between seeds: over 60 runs
(seeds 11 to 30) they were 76.9, 70.8 and 66.3 kHz before and 61.7, 74.0 and 72.7 after.

The logic bench (`signoff sim signoff/yamtick.toml logic`) has 133 cases, 0 failures and the same
3 listed misses. `make ring-steps` (tests/cases/logic/ring_steps.sh) steps the ring by 30 MHz at 150
us at tt, ss and ff with seeds 1 to 12 (144 runs), and by 38 to 41 MHz up and 39 and 40 MHz down at
23.0 on the tt table with seeds 1 to 6 (36 runs). All 180 steps are called as slips and lock again,
219 to 362 us and 223 to 326 us from reset. On the logic of 219e233 the same 36 near-40 MHz steps
fail 11 times: the step leaves the ring so near N ± 1 that no monitor window rises, the check waits
for three undecided reads, and the lock flag stays up with the ring 40 MHz off for 83 to 87 us.

The flow bench (`signoff sim signoff/yamtick.toml flow`) gives setup slack 0.78 ns and hold slack
0.108 ns over both corners, replay mismatches 0, 1933 uW and 127684 um2, against 0.984 ns, 0.118
ns, 1.92 mW and 128339 um2 in the `.ci/run` of 5a5597d.

At the supply's top end, `signoff sim signoff/yamtick.toml model --corner tt --at vdd=1.89` at
b135ecb (the logic of 66a1311) gives `lock_time` 60.875 us, `lock_time_seeds` 62.05 us with no
unheld run, `window_error` 60.2 kHz, `startup_current` 0.066 % and `supply_step` 1, with the counter
on for 0.90 % of Track.

## Open

- At ss and 24.0 the loop undershoots after the lock flag: a 10 us window that starts at the lock
  time reaches 86.8 kHz (seed 15, lock 62.25 us), with or without the check. It sets no lock time
  past 68.7 us in the 180 runs, 11.3 us inside the row.
- The counter's shift while it reads (52 to 256 ppm) is taken out by the loop, not ahead of it.
