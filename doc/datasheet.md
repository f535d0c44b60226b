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

The figures come from the `signoff run` of `.ci/run` in a fresh clone of commit 76e9809, on the
schematic netlists with junction areas and floorplan wire loads, unless the row says otherwise. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 85 C, passives high) and ff (1.89 V, -40 C, passives
low). No block is drawn yet, so no figure is from an extracted layout. Phase noise is an estimate
from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and
its devices are silent in transient.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 659.6 MHz | 642.4 MHz | 655.9 MHz | ring, schematic |
| Ring range, highest frequency | at least 980 MHz | 1156.0 MHz | 1091.9 MHz | 1193.0 MHz | ring, schematic |
| Adjacent band overlap, least | at least 25 % | 60.4 % (band 6) | 61.6 % (band 7) | 38.0 % (band 11) | ring, schematic |
| Fine step | at most 100 kHz | 40.6 kHz | 38.0 kHz | 43.4 kHz | ring, schematic |
| vring at the top band | at most 1.45 V (design rule) | 1.422 V | 1.428 V | 1.420 V | ring, schematic |
| Fine-DAC step, least | at least 0 nA | 5.10 nA | 5.21 nA | 4.78 nA | dac, schematic |
| Fine-DAC carry step, least | | 1.020 LSB | 1.052 LSB | 1.044 LSB | dac, schematic |
| Fine-DAC step, least over 30 mismatch samples | at least 0 nA | 3.67 nA (sample 11) | | | dac, schematic |
| Phase noise at 10 MHz | at most -85 dBc/Hz | -110.2 dBc/Hz | -110.7 dBc/Hz | -109.5 dBc/Hz | pn, schematic, estimate |
| Phase noise at 100 kHz and 1 MHz | | -48.9, -81.6 dBc/Hz | -49.6, -82.3 dBc/Hz | -48.2, -80.7 dBc/Hz | pn, schematic, estimate |
| Reference spur at the LO, worst of six phases | at most -35 dBc | -48.5 dBc (spread 0.37 dB) | -38.6 dBc (0.09 dB) | -51.2 dBc (0.77 dB) | loop, tracking runs (transistors) |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring) |
| Mean error over the last 3 us | at most 100 kHz | 1 kHz | 13 kHz | 22 kHz | loop, settling run (behavioural ring) |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW | 0.500 mW | 0.466 mW | 0.531 mW | loop, tracking run (transistors) |
| Lock time from reset | at most 80 us | 69.5 us | 43.7 us | 42.1 us | model (12 runs: 21.5, 23.0, 24.0, seeds 1 to 4) |
| Worst 50 us window error after lock | at most 100 kHz | 80.5 kHz (18.1 kHz rms) | 80.4 kHz (18.9 kHz rms) | 85.5 kHz (18.0 kHz rms) | model (seeds 11 and 12, -85 dBc/Hz) |
| Sampler aperture | | 32.7 ps | 38.1 ps | 33.2 ps | model bench, one ref edge of the whole IP |
| Sampler aperture, worst of the ten cycles | | 25.3 ps | 31.1 ps | 19.5 ps | cycles, transistors (tt and ff: signoff sim at f3039fa) |
| Samples with a tap in flight, of nine | | 5 | 7 | 4 | cycles, transistors |
| Start-up, bias enable to DAC current within 0.2 % | | 13.6 us | 12.8 us | 20.3 us | model bench, start-up run (transistors) |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors (tt and ff: signoff sim at f3039fa) |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors (tt and ff: signoff sim at f3039fa) |
| Logic bench failures | 0 | 0 of 61 cases | | | logic, model around the Verilated logic |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| ngspice seconds per simulated us, whole IP | | 5157 | 4632 | 4454 | loop, with the whole sign-off sharing eight cores |

The ratio-step agreement of model and transistors and the logic's flow are not built yet. At tt
the cycles run of that sign-off was killed by the kernel for lack of memory, as was the one at ff
(`notes/ci-memory.md`); their figures come from `signoff sim signoff/yamtick.toml cycles` at
commit f3039fa. The reference spur at ss has 3.6 dB of margin, against the 6 dB that the design
target of -41 dBc allows.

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
38.0 % at band 11, against about 60 % at tt and ss, which is not explained yet. The ring choice and
each sizing attempt are in `notes/ring-choice.md` and `notes/band-overlap.md`. The plot was made by
`doc/plots.py` from the ring bench's folders of the run above.

## Phase noise

![Phase noise by source at ff](img/phase_noise.png)

The estimate at ff, the worst corner, from the pn bench (`signoff sim signoff/yamtick.toml pn
--corner ff` on the schematic, see `notes/phase-noise.md`). The DAC and bias dominate at every
offset, about 10 dB above the ring devices at 10 MHz.

## Known limits of this release

- No block is drawn, so every figure is from the schematic with floorplan wire loads.
- The model's noise is white FM at the design target, not the pn bench's profile, whose 1/f^3 part
  from the bias is about -49 dBc/Hz at 100 kHz.
- The ratio-step comparison of model and transistors and the logic's OpenROAD flow are not built.
- The whole sign-off takes well over the 45 minutes that CI is held to.
