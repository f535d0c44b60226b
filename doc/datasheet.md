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

The figures come from the `signoff run` of `.ci/run` in a fresh clone of commit 63df358 (the run of
7ce223d gave the same figures), on the
schematic netlists with junction areas and floorplan wire loads, unless the row says otherwise. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 85 C, passives high) and ff (1.89 V, -40 C, passives
low). `yt_osc` has been drawn on a branch. Its first extraction reached only 793.5 MHz at ss at the top
code against 1091.9 MHz on the schematic, because the drawn ring nodes carry 9.2 fF against the
4 fF of the floorplan estimate. A ring resized to l=0.18 reaches 1094.9 MHz at ss on its
extraction (`notes/ring-extracted-loads.md`), but that block is not in the loop yet. The figures
below are for the present ring on the schematic with floorplan wire loads, whose range margins the
present ring would not keep once drawn, and no figure is from an extracted layout. Phase noise is an estimate
from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and
its devices are silent in transient.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 659.6 MHz | 642.4 MHz | 655.8 MHz | ring, schematic |
| Ring range, highest frequency | at least 980 MHz | 1156.0 MHz | 1091.9 MHz | 1193.0 MHz | ring, schematic |
| Adjacent band overlap, least | at least 25 % | 60.4 % (band 6) | 61.6 % (band 7) | 59.3 % (band 6) | ring, schematic |
| Fine step | at most 100 kHz | 40.6 kHz | 37.9 kHz | 43.4 kHz | ring, schematic |
| vring at the top band | at most 1.45 V (design rule) | 1.422 V | 1.428 V | 1.420 V | ring, schematic |
| Fine-DAC step, least | at least 0 nA | 5.10 nA | 5.21 nA | 4.78 nA | dac, schematic |
| Fine-DAC carry step, least | | 1.020 LSB | 1.052 LSB | 1.044 LSB | dac, schematic |
| Fine-DAC step, least over 30 mismatch samples | at least 0 nA | 3.46 nA (sample 21) | | | dac, schematic |
| Phase noise at 10 MHz | at most -85 dBc/Hz | -110.8 dBc/Hz | -111.1 dBc/Hz | -110.1 dBc/Hz | pn, schematic, estimate |
| Phase noise at 100 kHz and 1 MHz | | -62.5, -87.3 dBc/Hz | -63.3, -87.5 dBc/Hz | -61.5, -87.0 dBc/Hz | pn, schematic, estimate |
| Reference spur at the LO, worst of six phases | at most -35 dBc | -48.4 dBc (spread 0.35 dB) | -38.5 dBc (0.08 dB) | -51.4 dBc (0.65 dB) | loop, tracking runs (transistors) |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring) |
| Mean error over the last 3 us | at most 100 kHz | 16 kHz | 4 kHz | 11 kHz | loop, settling run (behavioural ring) |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW | 0.500 mW | 0.466 mW | 0.532 mW | loop, tracking run (transistors) |
| Model against transistors after a ratio step of 0.25 | at most 20 % | 6.1 % | 8.2 % | 7.5 % | loop, ratio-step run (transistors) against the model |
| Lock time from reset | at most 80 us | 42.2 us | 44.2 us | 43.1 us | model (12 runs: 21.5, 23.0, 24.0, seeds 1 to 4, pn profile) |
| Worst 50 us window error after lock | at most 100 kHz | 92.6 kHz (19.1 kHz rms) | 83.0 kHz | 69.5 kHz | model (seeds 11 and 12, 1/f^2 part at -85 dBc/Hz) |
| Sampler aperture | | 32.7 ps | 38.1 ps | 33.3 ps | model bench, one ref edge of the whole IP |
| Sampler aperture, worst of the ten cycles | | 25.3 ps | 31.6 ps | 19.5 ps | cycles, transistors |
| Samples with a tap in flight, of ten | | 5 | 7 | 2 | cycles, transistors |
| Start-up, bias enable to DAC current within 0.2 % | | 16.2 us | 14.7 us | 19.1 us | model bench, start-up run (transistors) |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors |
| Logic bench failures | 0 | 0 of 61 cases | | | logic, model around the Verilated logic |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Search testbench failures (own row `logic_search`) | 0 | 0 of 28 cases | | | logic, Icarus around a behavioural ring table |
| ngspice seconds per simulated us, whole IP | | 2597 | 2199 | 3005 | loop, ratio-step run, with the whole sign-off and layout work sharing eight cores |

The logic's flow is not built yet. The reference spur at ss has about 3.5 dB of margin, against
the 6 dB that the design target of -41 dBc allows.

## Power at tt

The tracking run of the `loop` bench (whole IP on transistors, ratio 23.0, tracking, counter off,
buffer loaded by the mixer switch) draws 0.500 mW from vdda and vddb at tt, against the 0.7 mW
limit and the 0.5 mW design target. The 0.4 mW stretch row is missed. The ring now takes about
97 uA at 920 MHz (about 175 uW from vdda), more than its planned 150 uW, and the taps and samplers
take more than their planned 100 uW, because each retiming flip-flop's input stage follows its hold
node at the ring frequency for half of every reference cycle.

## Closed loop

![Settling run at tt](img/settling.png)

The settling run at tt starts in tracking 2 MHz below 920 MHz, reaches the target within about
5 us and raises the lock flag at about 9 us. The spikes at the updates are charge from the
steering switches into vring, seen through the fitted tuning curve. The plot was made by
`doc/plots.py` from the loop bench's tt folder of the run above.

## Tuning

![Tuning range](img/tuning.png)

At tt the 32 bands span 659.6 to 1156.0 MHz with adjacent bands overlapping by at least 60.4 %,
and the fine step is at most 40.6 kHz (ring bench of the run above). The top band stays inside the
DAC's headroom at every corner (vring 1.420 to 1.428 V at the top band). At ff the least overlap is
59.3 % at band 6. An earlier 38.0 % at ff came from band-end currents that a continued DC sweep with
gmin stepping got wrong (`notes/band-overlap.md`). The ring choice and
each sizing attempt are in `notes/ring-choice.md` and `notes/band-overlap.md`. The plot was made by
`doc/plots.py` from the ring bench's folders of the run above.

## Phase noise

![Phase noise by source at ff](img/phase_noise.png)

The estimate at ff, the worst corner, from the pn bench of the run above (see
`notes/phase-noise.md`). The DAC's cells take their gate through a filter with a pole near 12 kHz
(`notes/dac-flicker-noise.md`), which took the bias's noise out of the offsets below 1 MHz. The DAC
and bias still give most of the noise at 10 MHz, about 10 dB above the ring devices, mostly the
thermal noise of the plain and coarse cells.

## Known limits of this release

- No block is drawn, so every figure is from the schematic with floorplan wire loads.
- The logic's OpenROAD flow is not built.
- The model takes the sampler delay and the counter's timing as fixed figures from benches that CI
  does not run, and does not carry the DAC filter bypass's reopening after a coarse step.
- The whole sign-off takes well over the 45 minutes that CI is held to.
