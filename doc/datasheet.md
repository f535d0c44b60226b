# Yamtick datasheet

Yamtick locks a three-stage ring oscillator to N times a 40 MHz reference, with N from 21.5 to
24.0 in steps of 1/256 (156.25 kHz), and drives the passive mixer of an on-off-keying wake-up
receiver at 860 to 960 MHz. It is built on SKY130 at 1.8 V. This first release has every analog
block as a first-cut transistor schematic and the loop logic in RTL. The closed-loop runs start
from preset codes.

Every figure below names the bench and corner that made it, and whether it comes from the
schematic or from a behavioural run. No block is drawn yet, so no figure is from an extracted
layout.

## Operation

The DAC feeds the ring's supply node vring. Its plain cell sets a floor of about 62.5 uA, the
5-bit coarse bank adds 32 bands of about 2.0 uA (about 15 MHz at tt), and the 10-bit fine bank adds
up to about 5.4 uA in steps of about 5.3 nA (about 44 kHz). The fine bank's binary LSBs take their
current from the next thermometer unit through a divider, so every carry is monotonic by
construction. The ring is three current-starved stages of standard-Vt PMOS and low-Vt NMOS. Each
ring node has two taps, and three of them feed the samplers. The samplers' NMOS and PMOS gates are
driven from matched complementary paths, so each sampler turns off within about 25 to 33 ps. At
each rising edge of ref the samplers hold the ring's state, a flip-flop on a delayed ref edge
retimes it, and the logic takes the difference from the previous sample in sixths of a ring cycle
against 6·frac(N).

From reset the sequencer enables the bias, then the DAC and ring, and searches the coarse bands
with the counter: up from band 0 in strides of 4 at mid-scale fine code, then a bisection in the
last stride, keeping the band whose mid-scale lies nearer the target. Acquisition averages 4
differences and updates every 4 cycles until the counter confirms the integer part of N. Tracking
updates every 40 cycles (1 us) and integrates the latest 40-difference block, a loop of about
96 kHz crossover. The fine code integrates the error, so the mean frequency error goes to zero
while the phase stays free. Loss of lock (fine code outside 128 to 895, or a large error that
persists) returns to Search with the counter on. The register block is described in
`registers.md`.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| `yt_analog` | vdda | supply | 1.8 V for bias and DAC, and through vring the ring |
| | vddb | supply | 1.8 V for taps, samplers, counter and buffer |
| | vss | supply | ground |
| | ref | in | 40 MHz reference, 0 to 1.8 V |
| | en_bias, en_dac, en_count | in | enables, active high |
| | coarse[4:0], therm[30:0], lsb[4:0] | in | DAC codes, active high, from the logic's output cells |
| | state[2:0] | out | retimed sampler states, (state2, state1, state0) stepping 100, 110, 010, 011, 001, 101 |
| | count[4:0] | out | retimed ring-cycle count, count[1:0] Gray coded |
| | lo | out | LO to the mixer gates, about 30 fF |
| | vring, vbp | observe | ring supply and DAC bias, for benches |
| `yt_logic` | clk, rst_n | in | ref and asynchronous reset |
| | state[2:0], count[4:0] | in | from `yt_analog` |
| | reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0] | in, out | synchronous register port (see `registers.md`) |
| | preset_en, preset_mode[1:0], preset_coarse[4:0], preset_fine[9:0], preset_ratio[12:0] | in | codes, RATIO and first state taken in reset when preset_en is high (mode 1 acquire, 2 track) |
| | coarse, therm, lsb, fine | out | DAC codes, registered |
| | mode[2:0] | out | sequencer state (0 reset, 1 start, 2 search, 3 acquire, 4 track, 5 failed) |
| | locked, lock_lost, search_failed, update | out | lock flag, sticky loss-of-lock and failed-search flags, update strobe |
| | bias_en, ring_en, count_en | out | enables |

## Results

All figures come from the `signoff run` of commit 6e15106 made before this release,
on the schematic netlists with junction areas and estimated wire loads, unless the row says
otherwise. The corners are tt (1.8 V, 27 C), ss (1.71 V, 85 C, passives high) and ff (1.89 V,
-40 C, passives low).

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 584.6 MHz | not measured | not measured | ring |
| Ring range, highest frequency | at least 980 MHz | 1723 MHz | not measured | not measured | ring |
| Adjacent band overlap, least | at least 25 % | -1052 % (bands 55 and 56); 36 % in bands 8 to 13 | not measured | not measured | ring |
| Fine step | at most 100 kHz | 45.3 kHz | not measured | not measured | ring |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring) |
| Mean error over the last 3 us | at most 100 kHz | 14 kHz | 8 kHz | 8 kHz | loop, settling run (behavioural ring) |
| Reference spur at the LO | at most -35 dBc | -48.0 dBc | -43.7 dBc | -53.4 dBc | loop, tracking cycles (transistors) |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW (stretch 0.4) | 0.498 mW | | | loop, tracking cycles (transistors) |
| Sampler tracking lag (hold node behind its tap) | | 59.6 ps | 97.8 ps | 37.6 ps | cycles, transistors |
| Target band and fine code for 920 MHz | | 11, 609 | 13, 221 | 11, 367 | cycles |
| ngspice seconds per simulated us, whole IP | | 2142 | 1915 | 2199 | loop, with nine benches sharing eight cores |

## Power at tt

The tracking-cycles run of the `loop` bench (whole IP on transistors, ratio 23.0, tracking,
counter off, buffer loaded by the mixer switch) draws 211 uW from vdda (bias, DAC and ring)
and 287 uW from vddb (taps, samplers, retiming and buffer), 0.498 mW in all against
the 0.7 mW limit and the 0.5 mW design target. The 0.4 mW stretch row is missed. The taps and
samplers take more than their planned 100 uW, because each retiming flip-flop's input stage follows
its hold node at the ring frequency for half of every reference cycle.

## Closed loop

![Settling run at tt](img/settling.png)

The settling run at tt starts in tracking 2 MHz below 920 MHz. The loop updates every microsecond,
reaches the target in about 5 us, and raises the lock flag at 13.1 us (13.1 us at ss, 10.1 us at ff). Each update shows a
spike of a few nanoseconds on the frequency monitor, which follows vring through the fitted
tuning curve: the steering switches inject charge into vring when a fine cell changes side. The
plot was made by `doc/plots.py` from the run folder of `signoff sim signoff/yamtick.toml loop
--corner tt` in the working tree, before release.

## Tuning

![Tuning range](img/tuning.png)

At tt the bands that hold 840 to 980 MHz (8 to 13) overlap by 36 %, with the fine step at
45.3 kHz. Above about 1.45 GHz at tt vring passes
1.59 V, the fine cells and the dump amplifier run out of headroom, and the top bands compress and
leave gaps, which is why the band overlap row is missed (see `notes/band-overlap.md`). The plot was
made by `doc/plots.py` from the tt folder of the ring bench in that run; the bench did not finish
at ss and ff (see `notes/ring-bench-ss-ff.md`).

## Known limits of this release

- The band search, the start-up sequencer, the flags and the register block are in the RTL and
  run in an Icarus testbench around a behavioural ring table, but the closed-loop runs above
  still start from preset codes, and the logic bench around the model is not built yet.
- No block is drawn, so every figure is from the schematic.
- Phase noise, the DAC's mismatch run, lock time and the window error wait for their benches and the
  model.
