# vring at the top band at slow process and -40 C

The row `vring_top_slow_cold` holds vring at band 31 and full fine code to 1.45 V at ss, -40 C and
1.71 V, so that the DAC keeps 0.26 V of headroom. At commit ae40796 the ring bench put it at 1.504
V. A narrower coarse span around band 15 (coarse unit 1.9 um, plain cell 270 um, commit 9bd9798 of
the attempts below) gives 1.446 V there, with every other ring row holding at tt, ss, ff and both
crossings. That pass rests on where the trim walk puts band 15 at that point, as the analysis
below shows, so it holds at the corners that the bench runs but not for every landing of the trim.
The DAC was therefore left at its ae40796 sizing and the row stays open at 1.504 V, with attempt 1
as the best figure. The change that would close it is a finer trim or a ring that needs less vring
at the top band (the last two sections).

Every figure here comes from the ring bench on the extracted `yt_osc`, one condition a run, with one
job: `YT_JOBS=1 signoff sim signoff/yamtick.toml ring --corner C --at temp=T --at vdd=V -j 1` at the
commit named. ss, -40 C runs with `--corner ss --at temp=-40 --at vdd=1.71`, ff, 85 C with
`--corner ff --at temp=85 --at vdd=1.71`, and the CI corners with their own temperature and supply.

## Cause

At ss, -40 C the ring's transients in the bench (commit ae40796) give these points.

| Band, fine | Ring current | vring | Frequency |
|---|---|---|---|
| 0, 0 | 71.8 uA | 1.301 V | 673.4 MHz |
| 6, 512 | 89.1 uA | 1.351 V | 804.2 MHz |
| 12, 512 | 103.0 uA | 1.388 V | 902.9 MHz |
| 19, 512 | 119.1 uA | 1.430 V | 1010.4 MHz |
| 22, 512 | 125.9 uA | 1.447 V | 1054.1 MHz |
| 25, 512 | 132.6 uA | 1.464 V | 1096.4 MHz |
| 31, 1023 | 149.0 uA | 1.504 V | 1197.1 MHz |

Interpolated linearly, the ring takes 105.6 uA for 920 MHz, 114.5 uA for 980 MHz, 127.0 uA at 1.45 V
(1061 MHz), and reaches 1080 MHz only at 1.457 V. The DAC's top current was 1.355 times band 15 at
mid-scale (DC band ends of the same run at trim 6: plain cell 71.8 uA, coarse steps of 2.19 to 2.36
uA, fine range 6.2 to 6.6 uA, band 15 at 109.9 uA). The walk ran band 15 at 879.9 MHz at trim 5 and
949.8 MHz at trim 6 and kept trim 6, the nearer, so band 15 sat 4.1 % above the ring's current for
920 MHz and the top band at 149.0 uA.

## Attempts

| Attempt | Commit | Change | ss, -40 C | Other points | Kept |
|---|---|---|---|---|---|
| 1 | 9bd9798 | Coarse unit 6.7 to 1.9 um, plain cell 200 to 270 um, sized to keep band 15's current and end the top band at 1.14 times band 15 (1.18 as built); walk unchanged | trim 5, 787.5 to 1050.5 MHz, vring 1.446 V | every ring row holds at tt, ss, ff and ff, 85 C, 1.71 V (table below) | yes, with the caveat below |
| 2 | 40a9372 | The walk keeps the last trim that ran slow (RTL and benches), DAC as at ae40796 | trim 5, 618.5 to 1120.4 MHz, vring 1.473 V | not run | no, still 23 mV over |
| 3 | 25d7ae0 | Attempt 2 with coarse unit 2.1 um and plain cell 245 um, top band at 1.20 times band 15 | trim 5, 730.6 to 1014.1 MHz, vring 1.431 V | ff, 85 C, 1.71 V: trim 1, highest band 984.9 MHz, 0.5 % over 980 | no, no margin on `ring_high_fast_hot` |

The narrow coarse unit carries more current per um than the old 6.7 um one: in attempt 1 the step
came out 0.48 of the old one for 0.28 of the width, and band 15's current rose by about 5 %, so the
walk at ss, -40 C moved from trim 6 to trim 5, with band 15 at 918.1 MHz. Attempt 3 took that into
account and kept band 15 within 1.5 % of its old current.

The ring rows of attempt 1 (commit 9bd9798):

| Point | Trim (walk, MHz) | Lowest | Highest | Overlap | Fine step | vring, top band | Target band | Highest probe |
|---|---|---|---|---|---|---|---|---|
| tt | 3 (3 906.2, 4 966.6) | 783.1 MHz | 1025.4 MHz | 81.1 % | 39.3 kHz | 1.300 V | 17 | 966.6 MHz |
| ss | 5 (5 917.1, 6 985.1) | 804.3 MHz | 1029.1 MHz | 82.7 % | 39.2 kHz | 1.360 V | 15 | 985.1 MHz |
| ff | 1 (1 909.6, 2 985.8) | 770.1 MHz | 1041.1 MHz | 77.6 % | 40.9 kHz | 1.273 V | 16 | 985.8 MHz |
| ss, -40 C, 1.71 V | 5 (5 918.1, 6 989.4) | 787.5 MHz | 1050.5 MHz | 81.6 % | 43.6 kHz | 1.446 V | 15 | 989.4 MHz |
| ff, 85 C, 1.71 V | 1 (1 913.8, 2 985.5) | 795.3 MHz | 1024.9 MHz | 79.6 % | 38.5 kHz | 1.162 V | 16 | 985.5 MHz |

The target is held at every point. Before the change (commit ae40796) the same bench gave 673.4 to
1197.1 MHz at ss, -40 C (overlap 63.3 %, 47.5 kHz), 643.1 to 1113.0 MHz at ss (61.6 %, 39.1 kHz,
1.405 V) and 632.4 to 1115.5 MHz at ff, 85 C, 1.71 V (58.0 %, 38.7 kHz, 1.200 V). At tt and ff the
same bench on a copy of ae40796 gave 662.6 to 1184.0 MHz (60.4 %, 42.3 kHz, 1.365 V, trim 4) and
655.7 to 1211.6 MHz (59.2 %, 44.7 kHz, 1.325 V, trim 2).

The ring rows of attempt 3 (commit 25d7ae0):

| Point | Trim (walk, MHz) | Lowest | Highest | Overlap | Fine step | vring, top band | Target band | Highest probe |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 5 (5 872.1, 6 941.0) | 730.6 MHz | 1014.1 MHz | 80.6 % | 43.8 kHz | 1.431 V | 21 | 941.0 MHz |
| ff, 85 C, 1.71 V | 1 (1 866.5, 2 935.2) | 739.7 MHz | 984.9 MHz | 78.7 % | 39.0 kHz | 1.146 V | 23 | 935.2 MHz |
| tt | 4 (3 859.0, 4 916.8, 5 998.7) | 778.4 MHz | 1050.2 MHz | 80.5 % | 42.7 kHz | 1.310 V | 15 | 998.7 MHz |
| ss | 5 (5 871.6, 6 937.2) | 749.7 MHz | 991.2 MHz | 81.8 % | 39.6 kHz | 1.340 V | 22 | 937.2 MHz |
| ff | 1 (1 861.5, 2 934.3) | 712.5 MHz | 1001.2 MHz | 76.2 % | 41.0 kHz | 1.261 V | 22 | 934.3 MHz |

Every ring row holds in attempt 3, but the highest band ends 0.5 to 2.2 % over 980 MHz at ss, ff and
ff, 85 C, 1.71 V, so the DAC was set back to the sizing of attempt 1 and the walk to the nearer trim
(commit 79b14e4, which differs from 9bd9798 only in the DAC's comments).

The DC sweep of bias and DAC (`signoff sim signoff/yamtick.toml bias_sweep --corner tt,ss,ff --at
temp=-40,27,85 --at vdd=1.71,1.89 -j 2`, as `make bias-sweep` runs it, at commit 0794809) converged
at all 18 points and puts full scale at 1.17 to 1.18 times band 15 and the plain cell at 0.82 to
0.84 of it. At ss, -40 C, 1.71 V four of its 24 operating points took dynamic gmin stepping, where
the same point at ae40796 needed none; the ring bench's own DC points needed no stepping anywhere.

## Why no sizing holds for every landing of the trim

At ss, -40 C the top band's current has to lie between 114.5 uA (980 MHz) and 127.0 uA (1.45 V), a
window of 1.109 to 1. The top band is a fixed multiple of band 15, and the walk puts band 15
anywhere within one trim step of the target's current, a ratio g of 1.10 between codes 5 and 6 there
(109.9 against 99.8 uA). With either rule the top band can therefore land anywhere in a span of 1.10
to 1, which leaves 0.8 % in all for the 980 MHz row and the 1.45 V row together at this one point,
before the other corners take their share.

With the nearest trim, band 15 lies within the square root of g, 4.9 %, either side of the target's
current. The top band then needs at most 127.0 / (1.049 x 105.6) = 1.146 times band 15 and band 0
(94.1 uA for 840 MHz) at most 0.849 times it. A binary coarse bank puts band 15 at 15 steps and half
the fine range above band 0 and the top band 16 steps and half the fine range above band 15, so the
two ratios add up to at least 2.0 plus one step, and 1.146 + 0.849 falls short of that: with the
nearest trim no sizing holds both ends at every landing. Attempt 1 holds because its landing at ss,
-40 C is 0.3 % under the target's current. Its top band is 1.180 times band 15, so vring stays under
1.45 V for landings up to 1.0 % above the target's current and passes 1.45 V for landings from there
to 4.9 % above. The bias's own mismatch, 3.4 % of the scale (one sigma at tt,
`bias-temperature.md`), moves the landing across that range.

With the slow trim of attempts 2 and 3 band 15 lies between 1/g and 1 times the target's current,
which fits band 0 as well (at most 0.891 times band 15 with the landing at the target) and leaves
the top band a window of 1.193 to 1.203 times band 15. Attempt 3 sits at 1.203 at ss, -40 C: vring
reaches 1.454 V there if band 15 lands on the target, and the top band at ff, 85 C, 1.71 V, where
the walk put band 15 5.8 % under the target frequency and the ring's gain falls off at the top, ends
at 984.9 MHz. A top band at 1.24 times band 15 would give that point about 1005 MHz and leave about
8 mV at ss, -40 C at the bench's landing: another split of the same small margin, which holds no
more landings than attempt 1 and needs the RTL change besides, so the walk keeps the nearer trim.

A trim with steps of about 5 % (a fourth bit in the bias's output mirror, and a walk over 16 codes)
would halve g and leave about 5 % of the window for margins. That touches the bias, the logic and
the model, and was not tried here.

## Cells and ring

The row judges vring, which the ring sets at the current that the DAC delivers, so DAC cells that
keep saturation with less headroom cannot lower it; at ss, -40 C the top steps already shrink from
2.36 to 2.19 uA as vring climbs (the cells' output resistance), which lowers the top current a
little. The ring itself needs 1.457 V for 1080 MHz at ss, -40 C. The resizing attempts in
`ring-resize.md` show the way down: a shorter channel, with the widths in proportion, moves less
charge for the vring that it needs, and the l=0.17 ring of that table ran faster than the drawn
l=0.18 ring at about the same vring at ss. About 10 to 15 mV less vring at 1080 MHz at ss, -40 C
would let the top band keep the 1080 MHz design target there; the old coarse span, whose top band
ran at 1197.1 MHz there, would need about 55 mV less. A shorter channel would also raise the ff top
band towards the counter's 1.28 GHz and band 0 at ff, and it means redrawing `yt_osc` and rerunning
its taps, samplers and spur; it was analysed only.

## What the narrower span would change

- The top band would end at 1025 to 1051 MHz at the five points, under the 1080 MHz design target of the
  coarse range, which this ring cannot reach at ss, -40 C inside 1.45 V.
- A coarse step would be 0.17 to 0.22 of the fine range, about 8 to 9 MHz, where it is about 15 MHz,
  and the least overlap would rise to 77.6 to 82.7 %. Band 0 would run at 770 to 804 MHz, over the 800 MHz
  design target at ss (804.3 MHz) and under the 840 MHz row everywhere.
- The plain cell would carry a third more current and the coarse bank less at every code, and the
  DAC's noise, supply pushing and the model's band tables would move with it. The model, loop, cycles, pn,
  dac_step and logic benches were not rerun on this sizing.
