# Ratio step compared in every period

The loop bench compares the whole IP on transistors with the loop model through the ratio step from
5888 to 5952 (`ratio-step.md`). Until now `stepcompare` took one period for each update strobe, the
one after the strobe's cycle. That period comes late in the code's life, after the DAC has settled,
so the figure missed the DAC's settling after each code change and most of the periods in which the
two loops sat at different codes. `stepcompare` now takes every reference period after the write to
the end of the run. It leaves out only the periods in which either loop's fine code changes, because
the cosimulated logic switches 1.26 ns after the edge (tt, in the CI run below) and the model 2 ns
after it, and it keeps the periods of settling that follow. The old figure stays as
`step_update_dev_pct`.

## Figures on the waves of the CI run

We ran the new `stepcompare` on the ratio-step waves and model files of the `.ci/run` of 115e581.
The model step was rerun with one cycle more (`--cycles 41`), which the comparison needs to see a
code change in the model's last period, and it reproduced the CI run's `model_step.txt` row for row.
`step_update_dev_pct` equals that run's `step_dev_pct` at every corner.

| Corner | Codes found | step_dev_pct, every period | Worst cycle | step_update_dev_pct | Periods compared | Final code, transistors and model | Final ring, transistors and model |
|---|---|---|---|---|---|---|---|
| tt | band 14, fine 530, trim 4 | 8.88 | 13 | 8.88 | 34 | 792, 792 | 930.304, 930.566 MHz |
| ss | band 17, fine 494, trim 5 | 13.56 | 3 | 9.96 | 30 | 772, 804 | 930.298, 930.484 MHz |
| ff | band 13, fine 640, trim 2 | 5.79 | 3 | 3.51 | 34 | 902, 918 | 930.498, 930.841 MHz |

Every corner stays inside the 20 % of `model_agreement`. Three things make up the differences.

## Frequency at the same code

Before the write both loops hold the found code, and the transistor ring moves by less than 35 kHz
over the three periods around the write, so the difference there is static.

| Corner, code | Transistors in acquisition | Model | Ring point, counter off | Counter on (ring points) |
|---|---|---|---|---|
| tt, 530 | 920.115 MHz | 920.196 MHz | 919.983 MHz | +148 ppm (+0.136 MHz) |
| ss, 494 | 920.562 MHz | 919.394 MHz | 920.110 MHz | +243 ppm (+0.224 MHz) |
| ff, 640 | 919.721 MHz | 919.561 MHz | 920.015 MHz | +75 ppm (+0.069 MHz) |

The counter-on shifts are pairs of ring points at the found code, with and without the counter
(`yt_ring_shift_ppm` on the CI run's header and netlist). At ff the counter-on point found no
operating point, and its figure comes from the same deck with the counter enabled 0.6 ns into the
run (`count-point-op.md`). At tt the ring point plus the counter's shift lands within 5 kHz of the
transistor loop, and the model's 81 kHz excess is the straight line that its band table draws
between the band's two end points, 213 kHz above the ring point at fine 530. At ss the model lies
1.17 MHz low. The straight line accounts for 0.72 MHz of it and the counter for 0.22 MHz, and the
ring point itself reads 0.23 MHz low, because it has not settled in its 16 to 26 ns window. The
point at fine 494 still rose by 138 ppm from the first half of that window to the second, and every
fine-1023 point at ss rose by 1109 to 1145 ppm. The ring points at ss also disagree with one another
by more than their step, with 920.110, 919.560 and 921.083 MHz at fine 494, 512 and 524.

At ff the transistor loop runs 0.29 MHz below the ring point, and the model lies 0.16 MHz below the
transistors. The whole-IP run was still rising by about 15 kHz a period before the write (919.657 to
919.720 MHz over five periods), and the ring point moved by 0.09 MHz between the two halves of its
window, so most of that 0.29 MHz is not explained yet.

This offset sets the final code. The loop leaves acquisition after four updates whose error is at
most one sextant, so where the model runs slow it settles higher. At ss the model needs 26 more
codes than the transistors for the same ring, and it ends 32 codes higher.

## DAC settling after the jump of 222 codes

The transistor ring overshoots in the period after the jump and settles by the next one, while the
model takes the new code as a step. The overshoot is 0.29 MHz at tt, 0.37 MHz at ss and 0.31 MHz at
ff above the settled frequency, 3.4 to 4.8 % of the jump's own 7.8 to 9.1 MHz. With the static
offset taken out (below) the model misses that period by 2.9, 3.6 and 3.0 % of the 10 MHz ratio step
at tt, ss and ff.

## Single samples

An acquisition update moves the code by 16 LSB for each sextant of summed error, and the sum over
four differences telescopes to the difference of two samples. One sample that resolves a sextant the
other way moves one update by 16 LSB and the next by 16 the other way. At tt the transistor loop
made 0 and +32 on its updates of cycles 9 and 13 where the model made +16 and +16, so the two rings
sat 16 codes (0.63 MHz) apart for four periods. With the static offset of 0.24 MHz at that code
these hold the worst figure at tt, 8.88 % after cycle 13. The model and the transistors do not start
at the same ring phase against the reference, so which sample lands near a sextant edge differs
between them, and a single run cannot match them.

We ran `yt_model step` at 54 sampler delays 20 ps apart, a full ring period, which is the same as 54
start phases, on the CI run's files and with two changed band tables: one with every frequency
raised by the counter-on shift, and one with the found band's end points on the line through the
transistor ring's steady frequencies at the start and final codes.

| Corner, band table | Final code, transistors | Final codes of the model over 54 phases | step_dev_pct, median and range |
|---|---|---|---|
| tt, CI | 792 | 792 in 54 | 8.88 (6.27 to 8.88) |
| tt, counter shift | 792 | 792 in 45, 776 in 9 | 10.26 (4.30 to 10.26) |
| tt, matched | 792 | 792 in 43, 808 in 11 | 6.37 (6.20 to 12.59) |
| ss, CI | 772 | 804 in 44, 820 in 8, 796 in 2 | 13.56 (13.56 to 13.56) |
| ss, counter shift | 772 | 804 in 38, 788 in 15, 796 in 1 | 11.31 (11.31 to 11.31) |
| ss, matched | 772 | 772 in 48, 788 in 5, 764 in 1 | 5.64 (3.63 to 11.24) |
| ff, CI | 902 | 918 in 32, 902 in 22 | 5.79 (5.79 to 10.10) |
| ff, counter shift | 902 | 902 in 28, 918 in 26 | 5.09 (5.09 to 9.40) |
| ff, matched | 902 | 902 in 54 | 7.22 (2.98 to 7.22) |

With the matched table the model ends on the transistors' code at ss in 48 of 54 phases and at ff in
all 54, against none and 22 with the CI table, so the final code follows the static offset. What is
left, 5.6 to 7.2 % in the median, is single samples and the DAC's settling.

## Sampler and counter timing

The model's sampler delay only moves its sampling instant against its own ring phase, which starts
at an arbitrary point, so it acts as a change of start phase. Setting it to the cycles bench's
tracking lag of the same CI run (42.2, 61.3 and 28.9 ps at tt, ss and ff, against 59.6, 97.8 and
37.6 ps) left the final codes unchanged at tt and ss and gave 902, the transistors' code, at ff,
which 22 of the 54 phases above give as well. Count delays of 2.0 and 3.0 sextants (ripple ends 3.5
and 4.5) instead of 2.5 moved single updates by a cycle, and a count delay of 2.0 gave 902 at ff,
but only through the aperture's coin, which the samplers and the counter draw from one seeded
generator. With the aperture at 0 ps the model step gave the same file with count delays of 2.0 and
2.5 at every corner, so the counter plays no part in the acquisition updates.

## A code step after the check offset is not a nudge

A code that rises by 8 and then by 16 one cycle later looks like a phase nudge in the integer check,
but no nudge can happen inside this run. A nudge needs 32 cycles of checking without a usable count
pair, and the check starts only after four acquisition updates have followed the retarget, on cycle
23 at the earliest here, so the first nudge could come on cycle 55, and the run ends on cycle 40.
The 16 is the fourth update itself, which may carry one sextant and still counts as settled, and
which leaves the loop filter one cycle after the check's offset. The model shows this at ff in 9 of
the 54 phases (902 on cycle 23, 918 on cycle 24). Runs of the model to 120 cycles after the write,
at every one of the 54 phases and every corner, made no nudge.

## With the DAC response and the counter shift

The model now takes the DAC's measured step response (`--dac-fine-small`, `--dac-fine-large`) and
the counter-on shift (`--count-shift-ppm`). We reran the model step on the same CI files with the
response files of `benches/dac_response.sh` at commit 341812f (tt, ss and ff, fine steps of 4 and
222 LSB) and with the shifts above. These are single runs at the bench's own sampler delay.

| Corner | step_dev_pct, CI model | With the DAC response | With the DAC response and the counter shift | Final code of the model in all three |
|---|---|---|---|---|
| tt | 8.88 | 8.17 | 9.55 | 792 |
| ss | 13.56 | 11.75 | 9.49 | 804 |
| ff | 5.79 | 4.82 | 4.12 | 918 |

At ss and ff the measured response of the 222 LSB step overshoots by 11 to 12 % near 20 to 25 ns,
which lifts the model's ring in the period after the jump towards the transistors' overshoot (9.2 %
instead of 13.6 % at ss in that period). At tt it overshoots by 5 % near 10 ns, inside the period
that holds the code change, so the period after it sees only the tail and the model misses the
transistors' 0.29 MHz there. The tail leaves the model 1 to 2 % of a jump short for microseconds at
every corner. The final codes stay where the static offset puts them. The loop bench at tt on commit
a1ce8cc (`signoff sim`, schematic, YT_JOBS=2) measured `count_shift_ppm` = 149.3 and gave
`step_dev_pct` = 10.26 with the model ending on 776 against the transistors' 792, and its transistor
runs repeated the CI run's figures. At tt the shift alone moves the model away from the transistors,
because the band table's straight line already puts the model 0.08 to 0.27 MHz above them at the
codes of the run, so the shift and the table's shape have to be corrected together.

## What the model still lacks

The band table is linear in the fine code between each band's end points, so it cannot follow the
ring's curvature inside a band (213 kHz at tt, fine 530), and its end points are ring points that
have not settled at ss. A table that also takes the fine points 256, 512 and 768 of the bands that
the loop bench measures, read piecewise, with ring points run until they settle, would remove most
of the static offset. A model step started at the transistor ring's own sampled phase would make the
single samples comparable too.

## The table at the start code

A loop bench run at ss of the logic with `COUNT_EDGE` 5 and 20-cycle tracking (`signoff sim
signoff/yamtick.toml loop --corner ss` on the code of c356758 or a later commit before d850e63; the
run's exact commit is not recorded) met every row, with
`model_agreement` 9.01 %, but the transistor loop ended at code 832 (930.64 MHz) and the model at
848 (930.36 MHz), with 4 updates against 7. The two already differed before the write: at the
start code, band 17 fine 538, the transistors ran at 920.39 MHz and the model at 919.49 MHz, where
the ring points give 919.98 MHz with the counter off and 920.22 MHz with it on. The model's band
table, a fit of f(I) through nine ring points (0.057 % rms), lies 0.73 MHz (790 ppm) under the
counter-on point at that code, so its acquisition chased an error that the transistors did not
have, in larger steps (808 to 840 against 792 to 808), and settled 16 codes higher.

An attempt scaled the table so that the model's first period after the write, at the start code with
the counter on, landed on the counter-on ring point there (`step_model_anchor_ppm`). On the waves of
the same ss run (the loop bench's comparison of commit d850e63, by hand) it gave a scale of 790 ppm,
`step_dev_pct` 5.35 % and both loops ending at code 832. In the `.ci/run` of 28e71b6 it gave 6.09,
5.22 and 16.30 % at tt, ss and ff, where the fitted table gives 9.56, 9.01 and 2.62 % on the same
waves: at ff the ring point itself lies 1.29 MHz under the transistors at the start code (919.71
against 921.00 MHz; 0.13 and 0.17 MHz at tt and ss), and the fitted table, 921.26 MHz there, lay
nearer them, so the scale of -1678 ppm took the model away from the transistors and its acquisition
ended 48 codes above theirs (660 against 612). A ring point is read 16 to 26 ns after its start, and
the ratio-step run's first period after the write comes about 110 ns after its own; over that time
the ring moves by up to 0.14 % at ff. The scaling was taken out again. The model keeps the fitted
table, and at ss its first period lies 0.90 MHz under the transistors', which ends its acquisition
16 codes higher; a table read from settled ring points, or ring points that run as long as the
step's first period, is the way to take that out, and is not built.
