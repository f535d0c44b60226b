# Sampler load and the reference spur on the extracted block

## What was seen

The first loop bench on the extracted `yt_osc` (tt, branch layout merged, the models
configuration with the layout key) gave `ref_spur` -28.9 dBc against -35 dBc, where the schematic
with floorplan wire loads had given -48.4 dBc, with a spread of only 0.04 dB over the six ring
phases. The same run missed `model_agreement` (42.5 % against 20 %). The tracking runs ran at
916.1 MHz where the code search had aimed at 920 MHz, and in the ratio-step run the ring sat
4.5 MHz under its ring point before the step, so the transistor loop had that much more to
correct than the model, which took the ring points as they were.

## Cause

Scratch runs of the ring point at band 15, fine code 586 (the ring bench's deck with the extracted
block, stopped at 76 ns, frequency from the LO's rising crossings in windows of 12.5 ns, so each
window is one half of a reference cycle) showed where the offset and the spur came from:

| Run | Ref high (samplers hold) | Ref low (samplers track) |
|---|---|---|
| ref toggling | 915.7 MHz | 919.0 MHz |
| ref held low (always track) | 920.8 MHz | 920.8 MHz |
| ref toggling, a third vddb stage added to each sampler tap in the netlist | 916.0 MHz | 915.6 MHz |
| the drawn third stage (this layout) | 913.6 MHz | 913.6 MHz |

The ring ran 3.3 MHz slower in each hold half than in each track half, a square frequency
modulation at 40 MHz that is the spur. Its cause is the sampler taps' second stage, which drove the
sampler directly. In track its output carries the hold node (about 10 fF drawn, with the hold wire,
the MIM and the flip-flop's D), in hold only the sample wire, so its output edges are faster in
hold. Its gate-drain capacitance then moves more charge onto the first stage's output, which the
first stage takes from vring, and every charge that the ring's current feeds counts against its
frequency. The ring point runs measure from 16 to 26 ns, in a track half, so the fitted ring
table also stood 0.3 % above the ring's mean frequency.

The schematic with floorplan loads had the same path, but with 1 fF of hold wire and no coupling
the modulation was under a tenth of this. Moving the vring spine away from the clock wire
(0.49 fF of coupling, also changed) did not change the spur: the loop bench's first tracking run
with that change and the wider sampler pass gates (below, `sampler-hold-lag.md`) ran at 915.3 MHz with the same offset.

## Fix

Each sampler tap now has a third stage on vddb (PMOS 1.0 um, NMOS 0.5 um, l=0.15) between the
second stage and the sampler. The second stage then drives a fixed load, and the sampler's
switching reaches vring only through two vddb stages. In the scratch run with the drawn block the
frequency is the same in both halves to 0.03 MHz and settles by 12.5 ns, so the ring points
measure the ring as the loop runs it. The third stage inverts the sampled phase, which moves every
sampled sextant by three and leaves the differences that the logic uses unchanged. It adds three
inverters in a new row of the layout (the block grew from 2504 to 2789.6 um2).

With the third stage at 2.0 over 1.0 um (`sampler-hold-lag.md`), the `.ci/run` of commit c067c27
gave `ref_spur` -74.0, -53.6 and -67.6 dBc at tt, ss and ff (worst of six phases), with the
tracking runs at 919.8, 920.6 and 919.7 MHz. The analog power rose to 0.653 mW at tt (0.500 mW on
the schematic with floorplan loads), most of it in the third stages and wider pass gates.
