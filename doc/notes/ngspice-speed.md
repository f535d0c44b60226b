# ngspice speed and the run split

The closed loop is judged by a split of runs, and the split is a design decision, not a fallback.
Only what must run on transistors does so:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| Settling | ring and counter behavioural, fitted to ring transients made in the same bench run; bias, DAC and logic as in the IP | 30 us from preset codes 2 MHz off | `locked`, `lock_err_khz` |
| Tracking, six start phases | whole IP on transistors, ratio 23.0, counter off | 241 ns each, spur and power over the last 150 ns (6 reference cycles) | `ref_spur_dbc`, `analog_power_mw` |
| Ratio step | whole IP on transistors, acquisition | 8 reference cycles, a RATIO write of 0.25, 40 cycles after it (1.202 us) | `step_dev_pct`, against the loop model |
| Counting and sign | whole IP on transistors, acquisition (the `cycles` bench) | ten reference cycles | `count_errors`, `correction_sign` |

The loop bench used to time its own tracking transient and stop when a settling run on transistors
would have fitted into 30 minutes. A bench must not change its method or its verdict with the
speed of the machine it runs on, so that switch is gone. The bench prints the speed as a figure
instead: `ngspice_s_per_us` is ngspice's analysis time per simulated microsecond of the whole IP,
the mean over the six tracking runs.

The whole IP on transistors costs about 745 s of one core per simulated microsecond at tt (loop
bench of the first loop, tt, schematic, one ngspice thread, other benches sharing the machine).
A settling run of 30 us on transistors would then take about six hours of one core, against
about 6.5 minutes with the behavioural ring, so the split holds on any machine that we expect
to use. The loop bench of this split at tt (schematic, two runs at a time, load average 5 to 8
on the 8 cores) printed `ngspice_s_per_us` = 1695, and its settling run took 16.7 minutes of
wall time.

The transient solver matters. A 30 ns ring transient of the whole IP (2024 time points, 3.8
Newton iterations a point, 21 of its 31 seconds in device evaluation) took 32.6 s with ngspice's
default sparse solver and 18.3 s with KLU, at the same result to 0.2 kHz, so every transient deck
sets `.options klu`. KLU is not used for `.noise`.
