# Tracking loop margins and the supply step

## What missed

With every model figure measured at its corner, the loop of 1 us tracking updates at the gain of
5/512 kept little margin. In the last CI run that reached the model (the `.ci/run` of 115e581),
`window_error` at ss stood at 92.8 kHz against 100, 7 % of margin. A 5 % vdda step moves the ring
by 7.2 MHz at tt (85.1 ppm/mV, model bench below), and the tracking loop answers a lasting offset
with a permanent phase slip of the offset times the update period over the loop gain: 11.7 ring
cycles, a worst 50 us window of 246 kHz, and a lock flag that dropped 4.15 us after the step,
after four monitor windows above LOCK_EXIT. The supply slew that keeps a 50 us window within
100 kHz was 0.76 mV/us. The `supply_step` row (a 5 % step of either supply drops no lock flag and
restarts no search) therefore failed at tt.

## Attempts

Each figure below is `yt_model` run by hand on the inputs of one model bench run at tt
(`signoff sim signoff/yamtick.toml model --corner tt` on the working tree of this change, commit
c356758: band tables at every trim, aperture 54.0 ps, hold lag 42.8 ps, counter step
4.61 and stale reads to 6.08 sextants, start-up, DAC step tables, phase-noise fit, 85.05 and -16.44
ppm/mV), with the bench's own seeds, each logic built as the model builds it (a scratch script that was
not kept).

1. Less pushing in the bias (`supply-pushing.md`): vdda pushing from 141.9 to 85.1 ppm/mV at tt.
   The step still dropped the flag (`supply-step-lock.md`).
2. Band hop in Track (`track-band-hop.md`): a step that takes the fine code out of 128 to 895 moves
   the band instead of restarting the search. No search restarts since; the flag still dropped.
3. A faster tracking loop and a slower flag exit, this change:

| Logic | lock_time | window_error | rms | vdda slip | vdda window | flag | slew for 100 kHz |
|---|---|---|---|---|---|---|---|
| 40 cycles, 5/512, exit after 4 (before) | 61.7 us | 78.2 kHz | 19.1 kHz | 11.7 cycles | 245.7 kHz | dropped | 0.76 mV/us |
| 20 cycles, 5/256, exit after 4 | 58.7 us | 69.1 kHz | 14.6 kHz | 5.9 cycles | 126.0 kHz | dropped | 1.65 mV/us |
| 40 cycles, 5/512, exit after 8 | 61.7 us | 78.2 kHz | 19.1 kHz | 11.7 cycles | 245.7 kHz | held | 0.76 mV/us |
| 20 cycles, 5/256, exit after 8 (kept) | 58.7 us | 69.1 kHz | 14.6 kHz | 5.9 cycles | 126.0 kHz | held | 1.65 mV/us |

The same comparison at ss and ff, on the inputs of model bench runs of this change
(`signoff sim signoff/yamtick.toml model --corner ss,ff` on commit c356758), before
and after:

| Corner | lock_time | window_error | vdda slip | vdda window | flag | slew for 100 kHz |
|---|---|---|---|---|---|---|
| ss, before | 73.8 us | 77.2 kHz | 17.2 cycles | 349.1 kHz | dropped | 0.54 mV/us |
| ss, kept | 67.3 us | 74.2 kHz | 8.6 cycles | 177.6 kHz | held | 1.17 mV/us |
| ff, before | 55.4 us | 82.1 kHz | 12.4 cycles | 257.1 kHz | dropped | 0.69 mV/us |
| ff, kept | 53.5 us | 64.1 kHz | 6.3 cycles | 132.2 kHz | held | 1.51 mV/us |

The model bench runs themselves printed, at tt, ss and ff: lock_time 58.7, 67.3 and 53.5 us (27,
16 and 33 % of margin), window_error 72.5, 76.1 and 70.2 kHz (27, 24 and 30 %), supply_step_held
1 at each, slew 1.65, 1.21 and 1.59 mV/us. The hand runs pass the counter and aperture figures
rounded as the bench prints them, which moves the window figure by up to 6 kHz. Before this change
the lock time at ss kept 8 % of margin.

The loop updates every 20 cycles (`TRACK_BLOCK`) at twice the gain per sextant (GAIN reset
0x8541), so its gain per update stays at 0.61 and its crossover doubles, to 190 kHz at tt with 63 degrees
of phase margin (`model-lock-window.md`).
It halves the slip that a lasting offset leaves and the window that holds it, and its rms window
error at -85 dBc/Hz falls from 19.1 to 14.6 kHz on the same noise. The lock monitor keeps its 120-difference
window, judged every 40 differences, and now clears the flag after eight windows in a row above
LOCK_EXIT (`EXIT_RUN`), 8 us, where it took four. The step's slip fills three to four windows, so
the slower exit is what keeps the flag; the faster loop alone does not. Loss of lock still takes 16
windows, and an out-of-range fine code still hops or restarts at once.

## What it costs

- Lock time: shorter, 58.7 against 61.7 us at tt on the same inputs (lock flag and 10 us mean).
- Lock flag: a real loss of frequency shows 8 us after it starts instead of 4. The lock_lost flag
  and the search restart are unchanged.
- Spur: the tracking runs of the loop bench start in lock at the found code and last 191 ns, so
  no tracking update falls inside them with either period.
- Agreement: the ratio step runs in acquisition, whose updates are unchanged. On the tt waves of
  the loop bench of the `.ci/run` of cc61546 (the logic before this change on transistors), the
  model with this logic gives step_dev_pct 9.54 with both loops ending at code 809 (the loop bench's
  comparison by hand with the code of c356758).
- Logic: a second block counter and sum in the detector, a wider run counter in the monitor.

The model tests now expect 0.15 of a 2-sextant phase step left after 1 us (between 0.05 and 0.5,
against 0.3 to 0.95 before) and a 141.9 ppm/mV step ridden with the band hopping down. The logic
bench's `drift_past_bottom`, a listed miss with the old loop (a false lock for a microsecond after
a hop 24 codes off), passes and is no longer listed.

## Found on the way

A supply step of 300 ppm/mV or more on the even test table (25 MHz and more, past half the
reference frequency) leaves the loop in Track at N ± 1, 40 MHz off, with the lock flag high: in Track
the counter is off and the detector sees only the fraction of N. The measured pushing at every
corner, 85 to 100 ppm/mV, moves the ring 7 to 8 MHz for 5 %, a third of the way there. The integer check in
Track now finds such a slip (`every-mode-ends.md`).
