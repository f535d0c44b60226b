# ngspice speed and the run split

The closed loop is judged by a split of runs, and the split is a design decision, not a fallback.
Only what must run on transistors does so:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| Settling | ring and counter behavioural, fitted to ring transients made in the same bench run; bias, DAC and logic as in the IP | 18 us from preset codes 2 MHz off | `locked`, `lock_err_khz` |
| Tracking, six start phases | whole IP on transistors, ratio 23.0, counter off | 191 ns each, spur and power over the last 150 ns (6 reference cycles) | `ref_spur_dbc`, `analog_power_mw` |
| Ratio step | whole IP on transistors, acquisition | 4 reference cycles, a RATIO write of 0.25, 40 cycles after it (1.102 us) | `step_dev_pct`, against the loop model |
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

## The present IP

The IP has grown since the first loop (the DAC's binary divider, its dump amplifier and a NAND
driver at every unit), and a whole-IP transient now costs about three times the figure above. The
six tracking runs of the loop bench at tt (`signoff sim` on the working tree that became commit
e449337, load average about 7 on the 8 cores) took 510 to 551 s of analysis time each for 241 ns,
2100 to 2300 s per simulated microsecond. A 26 ns ring point of the same IP has 5498 circuit
equations, 1321 time points (every one held by the 20 ps step limit), 4.1 Newton iterations a
point and 52 s of analysis, 41 s of it in device evaluation (`rusage all`). Three option changes
were tried on that point, run side by side: `bypass=1` (50 to 56 s), `method=gear` (55 s) and
`reltol=2e-3` (50 s). None gave a useful saving, and they moved the measured frequency by 0.003 %,
0.06 % and 0.3 %, so the decks keep the defaults.

The step limit was tried next, on copies of two decks of the `.ci/run` of 850c018 at tt (the ring
point at band 15 fine 524 and the tracking run at 0 ps), run three at a time on an otherwise idle
machine:

| Deck | Step limit | Time points | Analysis | Figure |
|---|---|---|---|---|
| ring point, 26 ns | 20 ps | 1321 | 37.1 s | 920.001 MHz |
| ring point, 26 ns | 40 ps | 679 | 23.6 s | 919.564 MHz |
| ring point, 26 ns | none (5 ps, the print step) | 5223 | 116.8 s | 920.167 MHz |
| ring point, 26 ns | 20 ps, `bypass=1` | 1321 | 38.0 s | 918.575 MHz |
| tracking run, 241 ns | 20 ps | 12770 | 393 s | -48.61 dBc |
| tracking run, 241 ns | 30 ps | 9997 | 375 s | -49.56 dBc |
| tracking run, 241 ns | 40 ps | 9213 | 383 s | -44.19 dBc |

In the tracking run the truncation error, not the limit, sets most steps once the limit passes
20 ps, so a longer limit saves under 5 % there, and at 40 ps the spur reads 4 dB high. The ring
point gains more, but its frequency moves by 0.05 % (11 fine steps). The decks keep 20 ps.

The settling run of 18 us took 860 s of wall time beside the tracking runs. Its lock flag rose
at 9.1, 9.1 and 8.1 us at tt, ss and ff in the CI run of 76e9809, so 18 us leaves the flag 9 us to
hold before the last 3 us are judged.

Every transient deck saves only the vectors that it writes or measures (`save`). Without it a
whole-IP transient kept every node of the IP and took 1.2 to 1.7 GB, and with it about 0.75 GB,
most of which is the kit's device data.
