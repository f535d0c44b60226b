# Ratio step against the loop model

The model row of the loop bench (`step_dev_pct`) compares the loop model with the whole IP on
transistors through a ratio step in acquisition. The transistor run starts in Acquire (preset
mode 1) at the band and fine code that the bench finds for RATIO 5888 (920 MHz), with vring at the
value read off the ring points for that code. RATIO 5952 (23.25) is written on the ref edge of
reference cycle 4 through the logic's own register port, and the run goes on for 40 reference
cycles after the write, 1.102 us in all. The runs described below wrote on cycle 8 (1.202 us). The
write moved to cycle 4 at commit e946621 to save 100 ns of the whole IP, and the loop bench at tt on
that commit (`signoff sim ... loop --corner tt`, schematic) gave `step_dev_pct` = 6.1 with updates on
cycles 9 to 29, against 7.2 in the `.ci/run` of 850c018. The model (`yt_model step`) starts in Acquire at the same
codes, with a band table fitted to the ring points and DAC currents of the same bench run, and
writes RATIO one cycle later to make up for its later reset release (`doc/model.md`).

## Register write in the cosimulated logic

The cosimulated wrapper `yt_logic_cosim` used to tie the register port off. It now has a third
input vector, `bus[20:0]` = {write, reg_addr[3:0], reg_wdata[15:0]}, declared after cfg so that the
Verilator shim still orders din and cfg as before, and a register write takes place on every ref
edge with write high. `yt_logic_cosim` and `yt_whole_ip_deck` in `benches/lib.sh` take an optional
address, word and reference cycle. The strobe is a pulse from half a period before that ref edge to
half a period after it, so exactly one edge sees it, and without a write the whole bus is tied low.
The settling wrapper ties the bus low inside, so its ports are unchanged.

In a scratch deck of the logic alone (ideal ref, static sampler and counter inputs, preset in
Acquire at band 11 fine 600, RATIO 5952 written on cycle 6) the fine code went from 600 to 822
three cycles after the write, the 222 codes that CODE_STEP predicts for 64 RATIO steps.

## Comparison

The logic raises its update strobe for one cycle on every acquisition update, and the fine code of
an update appears three cycles later. For an update raised on ref edge k, both sides take the ring
frequency over the period from edge k + 1 to k + 2. On transistors that is the number of rising LO
crossings in the period, less one, over the time between the first and the last of them. The
model lists that frequency for every cycle after the write, so `tools/stepcompare` compares the two
rings after every cycle on which either loop updates and prints the largest difference in percent
of the 10 MHz frequency step. A first version paired the updates in order and failed when the two
loops made different numbers of updates, which is what happened at tt (below), although the rings
agreed wherever both updated. The comparison now takes every period after the write
(`step-comparison.md`).

## Results

The run at tt is the loop bench at tt on the schematic, run as `benches/loop.sh` with YT_JOBS=2 and
the tt header and netlist that `signoff sim` had written, because the bench at this length runs
past the 45 minutes that `signoff sim` allows it (see Cost). That bench version stopped with an
error at the failed comparison, and the bench now prints its other figures without
`step_dev_pct` instead, so its part after the runs was repeated on the same run folder with the
present `benches/loop.sh`. It printed `step_model_updates` = 6, `step_aperture_ps` = 24.75 and
`step_ngspice_s_per_us` = 2078, and with them the settling and tracking figures at tt (`locked`
= 1, `lock_err_khz` = 1, `ref_spur_dbc` = -48.47, `analog_power_mw` = 0.50). The bench found band 15 fine 524, and
the ring ran at 919.85 MHz there on transistors and at 919.83 MHz in the model.

| Corner | step_dev_pct | Updates, transistors | Updates, model | Final, transistors | Final, model |
|---|---|---|---|---|---|
| tt, paired in order | none, the update counts differ | 7 (cycles 1 to 29) | 6 (cycles 1 to 25) | 930.44 MHz | 930.40 MHz |
| tt, every update of either loop | 3.86 (cycle 13) | 7 | 6 | 930.44 MHz | 930.69 MHz |

The second row is `stepcompare` of the present form on the same transistor waveform, against
`yt_model step` rerun with the counter placed as the counter bench measures (2.5 and 4.0 sextants)
and the logic of `COUNT_EDGE` 2, while the transistor run still had the logic of `COUNT_EDGE` 1. The
one update that only the transistor loop makes (cycle 29) differs by 2.5 % of the step.

The bench was not run at ss or ff. At tt the comparison fails, so the row `model_agreement` has no figure. Both sides move the fine
code from 524 to 746 after the write and update on the same cycles, but the model's
acquisition counts as settled after its update on cycle 25, and the transistor loop after one more
update on cycle 29. Over the six updates that both have (`stepcompare` on the same waveform cut at
960 ns) the largest difference is 3.9 % of the step, after the update on cycle 13:

| Update cycle | Fine code in the period after it, transistors and model | Transistors | Model |
|---|---|---|---|
| 1 | 524, 524 | 919.85 MHz | 919.83 MHz |
| 9 | 746, 746 | 927.76 MHz | 928.03 MHz |
| 13 | 762, 778 | 928.83 MHz | 929.21 MHz |
| 17 | 794, 794 | 929.94 MHz | 929.80 MHz |
| 21 | 810, 810 | 930.43 MHz | 930.40 MHz |
| 25 | 810, 810 | 930.44 MHz | 930.40 MHz |

Two things separate the runs. After the jump of 222 codes the transistor ring overshoots to
929.08 MHz two periods later and falls back to 927.64 MHz over the next four, while the model holds
928.03 MHz at that code from the first period on, because its DAC takes a new code 2 ns after the
edge with no settling. The model's update on cycle 9 then moves the fine code by 32 where the
transistor loop moves it by 16 (778 against 762 from cycle 12), so one sample of that group
resolved one sextant apart. The model and transistor rings do not start at the same phase against the reference, and
with the aperture of 24.8 ps measured in this run few tap edges fall inside it, so which samples
land near a sextant edge differs between the two. With the model's aperture set to the first cut's
134 ps and everything else unchanged, the model gave the same 7 updates and fine codes as the
transistors, and `step_dev_pct` came to 2.7 % (a scratch run
of `yt_model step` and `stepcompare` on the same waveform). The count therefore turns on a single
sample, not on the frequencies, which agree within 4 % of the step wherever both sides update. A
model run that starts with the transistor ring's sampled phase would remove the coincidence, and
it is not built.

## Cost

The ratio-step run took 2498 s of ngspice analysis for 1.202 us, 2078 s per simulated microsecond
(tt, one thread, load average 5 to 8 on the 8 cores with another loop bench running). The whole
bench took 75 minutes of wall time with two runs at a time: 18 minutes of ring points and DC
currents, then the ratio-step run (42 minutes) beside the settling run and the six tracking runs.
With three runs at a time the ratio-step run alone is still the longest, so the bench needs more
than its 45 minutes in `signoff/yamtick.toml`.
