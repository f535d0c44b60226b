# Yamtick datasheet

Yamtick locks a three-stage ring oscillator to N times a 40 MHz reference, with N from 21.5 to
24.0 in steps of 1/256 (156.25 kHz), and drives the passive mixer of an on-off-keying wake-up
receiver at 860 to 960 MHz. It is built on SKY130 at 1.8 V. After reset it starts its bias and
DAC, sets a 3-bit PVT trim of the DAC's scale and searches the coarse bands with the ring counter,
acquires the fractional ratio, confirms its integer part with the counter, and tracks with the
counter off, hopping bands as the ring drifts; lock, loss of lock and a failed search are flagged.
`yt_osc` (ring, taps, samplers) is drawn and extracted; bias, DAC, counter and buffer are
transistor schematics; the loop logic is synthesisable SystemVerilog. Cold start, calibration,
window error and supply steps are judged on a loop model around the Verilated logic whose every
parameter a CI bench measures at the same corner; the transistor runs of the whole loop start
from preset codes and are compared with that model.

Every figure below names the bench and corner that made it, and whether it comes from the
schematic, the extracted layout or a behavioural run. `yt_osc` (the ring, its taps and samplers,
the reference buffer and the retiming flip-flops) is drawn and every bench simulates its
capacitance extraction; the bias, DAC, counter and buffer are schematics with junction areas and
floorplan wire loads.

## Operation

The DAC feeds the ring's supply node vring. Its plain cell sets a floor of about 65 uA at tt, the
5-bit coarse bank adds 32 bands of about 2.1 uA (about 15 MHz at tt), and the 10-bit fine bank adds
up to about 5.6 uA in steps of 5.3 to 5.6 nA (about 42 kHz). Every cell mirrors the bias's reference
diode. The bias holds the gate-source voltage of a low-Vt NMOS across a `res_high_po` resistor, so
its current falls by about 3 % from -40 to 85 C, close to the ring's own need for 920 MHz, and a
3-bit PVT trim of its output mirror scales the whole DAC in steps of 8.5 to 12.3 % (2.03 times over
the eight codes) to take out the process spread (`notes/bias-temperature.md`, `notes/pvt-trim.md`). The fine bank's binary LSBs take their
current from the next thermometer unit through a divider, so every carry is monotonic by
construction. The ring is three current-starved stages of standard-Vt PMOS and low-Vt NMOS at
l=0.18. Each ring node has two taps, a first stage on vring and a second on vddb, and three of them
feed the samplers through a third vddb stage, so that the samplers' track and hold do not reach
vring. The samplers' NMOS and PMOS gates are driven from matched complementary paths, so each
sampler turns off within about 38 to 65 ps on the extracted block. At
each rising edge of ref the samplers hold the ring's state, a flip-flop on a delayed ref edge
retimes it, and the logic takes the difference from the previous sample in sixths of a ring cycle
against 6·frac(N).

From reset the sequencer enables the bias, then the DAC and ring, and sets the PVT trim with the
counter: band 15 at mid-scale, the trim stepped from code 2 up or down until the ring passes the
target, and the nearer of the two codes kept. It then searches the coarse bands with the counter: up from band 0 in strides of 4 at mid-scale fine code, then a bisection in the
last stride, keeping the band whose mid-scale lies nearer the target. Acquisition averages 4
differences and updates every 4 cycles until the counter confirms the integer part of N. Tracking
updates every 20 cycles (0.5 us) and integrates the latest 20-difference block, a loop of about
190 kHz crossover at tt. The fine code integrates the error, so the mean frequency error goes to zero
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
| | pvt0, pvt1, pvt2 | in | PVT trim of the DAC's scale, active high, from the logic's output cells |
| | coarse[4:0], therm[30:0], lsb[4:0] | in | DAC codes, active high, from the logic's output cells |
| | state[2:0] | out | retimed sampler states, (state2, state1, state0) stepping 100, 110, 010, 011, 001, 101 |
| | count[4:0] | out | retimed ring-cycle count, count[1:0] Gray coded |
| | lo | out | LO to the mixer gates, about 30 fF |
| | vring, vbp | observe | ring supply and DAC bias, for benches |
| `yt_logic` | clk, rst_n | in | ref and asynchronous reset |
| | state[2:0], count[4:0] | in | from `yt_analog` |
| | reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0] | in, out | synchronous register port (see `registers.md`) |
| | preset_en, preset_mode[1:0], preset_coarse[4:0], preset_fine[9:0], preset_pvt[2:0], preset_ratio[12:0] | in | codes, trim, RATIO and first state taken in reset when preset_en is high (mode 1 acquire, 2 track) |
| | coarse, therm, lsb, fine, pvt | out | DAC codes and trim, registered |
| | mode[2:0] | out | sequencer state (0 reset, 1 start, 2 search, 3 acquire, 4 track, 5 failed, 6 PVT trim) |
| | locked, lock_lost, search_failed, update | out | lock flag, sticky loss-of-lock and failed-search flags, update strobe |
| | bias_en, ring_en, count_en | out | enables |

## Results

The figures come from the `signoff run`s of `.ci/run` in a fresh clone of commit 3cfd8f0 (61 minutes,
`yamtick` SIGNOFF OPEN with the four flow rows and `vring_top_slow_cold` open, `yt_osc` SIGNOFF
PASS), with `yt_osc` extracted, unless the row says otherwise. The corners are tt (1.8 V, 27 C), ss
(1.71 V, 85 C, passives high) and ff (1.89 V, -40 C, passives low), and the ring bench also runs at
ss, -40 C, 1.71 V and at ff, 85 C, 1.71 V. Every bench that runs the ring takes the PVT trim that the
sequencer chooses for 920 MHz at its corner: 4, 5 and 2 at tt, ss and ff, 6 at ss, -40 C and 1 at
ff, 85 C, 1.71 V. Phase noise is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 662.6 MHz | 643.1 MHz | 655.7 MHz | ring, extracted |
| Ring range, highest frequency | at least 980 MHz | 1184.0 MHz | 1113.0 MHz | 1211.6 MHz | ring, extracted |
| Drawn oscillator at the top code (`osc_ring_high`) | at least 980 MHz | 1184.0 MHz | 1113.0 MHz | 1211.6 MHz | osc of `signoff/yt_osc.toml`, extracted |
| Adjacent band overlap, least | at least 25 % | 60.4 % | 61.6 % | 59.2 % | ring, extracted |
| Fine step | at most 100 kHz | 42.3 kHz | 39.1 kHz | 44.7 kHz | ring, extracted |
| vring at the top band | at most 1.45 V (own row) | 1.365 V | 1.405 V | 1.325 V | ring, extracted |
| Highest probe of the trim walk and band search | at most 1280 MHz (own row) | 949.4 MHz | 958.1 MHz | 959.8 MHz | ring, extracted |
| Fine-DAC step, least | at least 0 nA | 5.27 nA | 4.81 nA | 5.78 nA | dac, schematic, trim 4 |
| Fine-DAC step, least over 30 mismatch samples | at least 0 nA | 4.38 nA (sample 25) | | | dac, schematic, trim 4 |
| Fine-DAC step of 256 LSB from code 384 to 640 (binary bits 0), ring frequency within 5 % | at most 100 ns (own row) | 12.4 ns (3.2 % overshoot) | 13.6 ns (4.2 %) | 10.5 ns (3.4 %) | dac_step, extracted ring |
| Phase noise at 10 MHz | at most -85 dBc/Hz | -109.1 dBc/Hz | -110.6 dBc/Hz | -109.1 dBc/Hz | pn, extracted, estimate |
| Phase noise at 100 kHz and 1 MHz | | -63.1, -86.9 dBc/Hz | -63.0, -87.1 dBc/Hz | -62.9, -86.6 dBc/Hz | pn, extracted, estimate |
| Reference spur at the LO, worst of six phases | at most -35 dBc | -74.2 dBc (spread 4.3 dB) | -54.7 dBc (0.6 dB) | -67.5 dBc (3.6 dB) | loop, tracking runs (transistors) |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring fitted to the extracted block) |
| Mean error over the last 3 us | at most 100 kHz | 1 kHz | 17 kHz | 12 kHz | loop, settling run |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW | 0.666 mW | 0.614 mW | 0.721 mW | loop, tracking run (transistors); the limit is judged at tt |
| LO duty cycle at the mixer gates, share of each cycle above half of vddb (`lo_duty_pct`) | printed | 62.94 % | 59.81 % | | loop, tracking run at phase 0 (transistors); not yet in a `.ci/run`, so tt and ss are read by the power study on the same deck (`make power-blocks` and its ss run at commit 76ea7fb) |
| Model against transistors after a ratio step of 0.25, every period after the write | at most 20 % | 9.56 % | 9.01 % | 2.62 % | loop, ratio-step run (transistors) against the model |
| Final fine code after the ratio step, transistors and model | | 809 and 809 | 832 and 848 | 612 and 612 | loop, ratio-step run against the model |
| Lock time from reset | at most 80 us | 59.8 us | 67.9 us | 53.1 us | model bench at commit 66a1311 (12 runs: 21.5, 23.0, 24.0, seeds 1 to 4, pn profile, start-up from the measured current) |
| Lock time from reset, 180 runs (own row `lock_time_seeds`) | at most 80 us | 59.8 us | 68.7 us | 54.1 us | the same run, seeds 1 to 60 at each ratio; no run unheld |
| Worst 50 us window error after lock | at most 100 kHz | 62.2 kHz | 67.7 kHz | 55.8 kHz | model bench at commit 66a1311 (seeds 11 and 12, -85 dBc/Hz); Long sweeps below |
| 5 % step of vdda and of vddb: no search, lock flag held | 1 (own row) | 1 | 1 | 1 | model (seeds 21 and 22, see Supply) |
| Sampler aperture | | 54.0 ps | 59.8 ps | 47.3 ps | model bench, one ref edge of the whole IP |
| Hold node lag behind its tap | | 42.8 ps | 64.3 ps | 30.4 ps | model bench, the same run |
| Sampler aperture, worst of the ten cycles | | 48.4 ps | 60.8 ps | 37.8 ps | cycles, transistors |
| Samples with a tap in flight, of ten | | 4 | 5 | 4 | cycles, transistors |
| Count step and end of the stale reads, sextants after entry into sampled sextant 0 | | 4.61, 6.08 | 4.91, 6.90 | 4.42, 4.77 | model bench, counter timing run at 920 MHz |
| Start-up, bias enable to DAC current within 0.2 %, longest of four starts | | 8.25 us | 9.38 us | 7.48 us | model bench at commit d59a6f7, start-up run (bias and DAC on transistors, trim 4, band 14, fine 547; supply from 0 V in 1 us and in 100 us, each with a CONTROL enable cycle) |
| DAC current error from SETTLE_CYCLES after en_dac to the next drop or the end (own row `startup_current`) | at most 0.2 % | 0.066 % | 0.082 % | 0.038 % | the same run |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors |
| Logic bench failures | 0 | 0 of 133 cases, 3 listed misses | | | logic, model around the Verilated logic (logic bench at commit 66a1311) |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Search testbench failures (own row `logic_search`) | 0 | 0 of 34 cases | | | logic, Icarus around a behavioural ring table |
| ngspice seconds per simulated us, whole IP | | 1217 | 1014 | 1208 | loop, ratio-step run, with the whole sign-off and the counter bench study sharing eight cores |

A fine step at codes with binary bits set settles more slowly than the 256 LSB row's step from 384
to 640: the DAC response runs that the model takes its step responses from give 30.3, 30.3 and
31.3 ns and 9.4, 8.8 and 17.2 % overshoot at tt, ss and ff for a 222 LSB step at the loop bench's
codes 530, 494 and 640 (`notes/dac-response.md`).

The logic bench and the search testbench were rerun on commit 109cda4, which takes the counter
bench's last stale read at ss, 7.16 sextants, in place of 6.90, with the same result (85 cases, no
failure, 2 listed misses; 34 search cases, no failure).

### Logic

The logic goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`, `make
flow`), with the constraints of `doc/registers.md` (Timing). The figures come from the flow bench
of commit b547e40 (`make flow`, 7.3 minutes and 18.1 core minutes with nothing beside it), and the
`.ci/run` of the same commit gave the same figures (3154 s, `yamtick` SIGNOFF OPEN with only
`vring_top_slow_cold` open, `yt_osc` SIGNOFF PASS). Slack is
OpenSTA's on the routed design with the flow's parasitics and 5 % early and late derates, at each
corner from its own Liberty file.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Worst setup slack, slow and fast corners | at least 0 ns | 0.78 ns (flow bench at commit 66a1311), 0.984 ns before its integer check (`.ci/run` of 5a5597d); 1.13 ns at ss and 3.44 ns at ff before the release logic | flow |
| Worst hold slack, slow and fast corners | at least 0 ns | 0.108 ns (flow bench at commit 66a1311), 0.118 ns before its integer check; 0.12 ns at ff and 0.29 ns at ss before | flow |
| Derate in the timing | at least 5 % | 5.0 % early and late, cells and nets | flow, the flow's final constraints |
| Violations after detailed routing | 0 | 0 | flow, the router's last iteration |
| Routed netlist against the RTL (own row) | 0 mismatches | 0 of 11998 edges | flow, Icarus replay of a cold start at 23.0 |
| Logic power, ratio 23.0 in Track | reported | 1933 uW: clock tree 623, registers 1080, gates 233 (flow bench at commit 66a1311); 1920 uW before its integer check; 1617 uW before the release logic | flow, tt, 25 C, 1.80 V, the replay's last 100 us |
| Core area | reported | 127684 um2 (flow bench at commit 66a1311); 128339 um2 before its integer check; 112653 um2 before the release logic | flow |
| Cells | | 6017 cells (flow bench at commit 66a1311); 6043 before its integer check; 5114 cells and 574 flip-flops before | flow |

The power takes the switching of every pin of the routed netlist from an Icarus replay of the
logic's ports, which the loop model records over a cold start at ratio 23.0 on the tt band table
(`doc/registers.md`, Testbenches). The window is the last 100 us, with the sequencer in Track and
the lock flag high. The cell models have no gate delay, so no glitch power is counted, which matters
little here since the gates take a tenth of the total. Most of it goes into the clock, at the
registers' clock pins and in the tree, because every register is clocked at 40 MHz while few of
them change in Track. Clock gating of the blocks that sit idle in Track (band search, trim walk,
integer check) has not been tried. The tree is built from clkbuf_4 and clkbuf_8 cells, which took
its share from 1140 to 484 uW against the flow's default of clkbuf_16 leaves
(`notes/logic-power-activity.md`).

![Routed logic, metal 1 to 5](img/yt_logic_layout.png)

The picture is the routed logic of the run above (`make flow-image`, `layout/image.py`).

### At the crossings

The ring bench runs at two crossings of process, temperature and supply in CI, each with the trim
that the sequencer chooses there.

| Row | Limit | ss, -40 C, 1.71 V (trim 6) | ff, 85 C, 1.71 V (trim 1) |
|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 673.4 MHz | 632.4 MHz |
| Ring range, highest frequency | at least 980 MHz | 1197.1 MHz | 1115.5 MHz |
| Adjacent band overlap, least | at least 25 % | 63.3 % | 58.0 % |
| Fine step | at most 100 kHz | 47.5 kHz | 38.7 kHz |
| vring at the top band | at most 1.45 V (own row) | 1.504 V, open | 1.200 V |
| Highest probe of the trim walk and band search | at most 1280 MHz (own row) | 965.0 MHz | 957.2 MHz |

At ss, -40 C the ring reaches 1080 MHz only with vring at 1.457 V, so the top band cannot hold both
the 1080 MHz design target and the 1.45 V headroom rule there. Three attempts at the row are
recorded in `notes/vring-top-slow-cold.md`: a narrower coarse span reaches 1.446 V, but only while
the trim walk lands band 15 within 1 % above the target's current, where it can land up to 4.9 %
above, so the DAC was left as it is and the row stands open as out of reach with this ring and the
3-bit trim. On the first bias neither crossing had a band at 920 MHz: 407.3 to 781.8 MHz and 985.1
to 1642.0 MHz.

Every other block's shortest bench runs once at four crossings outside CI (`make crossings`,
`notes/crossings.md`): slow and cold, fast and hot at 1.71 V, and each passive corner against the
opposite transistors (ss with resistors and capacitors low, ff with them high). The dac, bias
sweep, osc, pn and dac_step runs are those of commit 72e2a33, the cycles runs of 590796c, and the
model runs at the two temperature crossings those of `make sweep-fit` at ae40796.

| Row | Limit | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| Fine-DAC step, least | at least 0 nA | 5.15 nA | 5.48 nA | 6.78 nA | 4.17 nA |
| Drawn oscillator at the top code | at least 980 MHz | 1197.1 MHz | 1115.5 MHz | 1156.1 MHz | 1167.6 MHz |
| vring at the top code (`osc_vring_high`) | at most 1.45 V | 1.504 V, missed | 1.200 V | 1.428 V | 1.312 V |
| Phase noise at 10 MHz, estimate | at most -85 dBc/Hz | -109.6 dBc/Hz | -110.4 dBc/Hz | -109.7 dBc/Hz | -108.6 dBc/Hz |
| Fine step of 256 LSB from code 384 to 640, ring within 5 % | at most 100 ns | 15.6 ns | 12.7 ns | 13.8 ns | 11.1 ns |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | 0 |
| First correction toward the target | 1 | 1 | 0, missed | 1 | 1 |
| Lock time from reset | at most 80 us | 55.0 us | 61.6 us | 60.8 us | 57.3 us |
| Worst 50 us window error | at most 100 kHz | 66.3 kHz | 72.3 kHz | 65.6 kHz | 60.9 kHz |
| 5 % supply step held | 1 | 1 | 1 | 1 | 1 |

The two misses stand in `signoff/pending`. The top code at slow and cold is the same point as
`vring_top_slow_cold`. At fast and hot the cycles bench's first correction goes 1 LSB down with the
ring 2.1 MHz under the target and no count error, from one four-cycle block that reads the ring
0.06 sextant fast where its mean reads 1.27 slow; the cause is not traced yet, and the loop model
locks in all 12 of its runs there.

### Long sweeps of the model

CI judges lock time on 12 runs and on 180 (`lock_time_seeds`) and the window error on 6 runs a
corner. The long sweeps (`make sweep-fit`, `make sweep`, `notes/long-sweeps.md`) rerun the model on
the tables that the model bench fits at tt, ss, ff and both temperature crossings, over every 16th
ratio word from 21.5 to 24.0 with new seeds. The figures are those of the logic of commit 66a1311
on fits of the model bench at 66a1311 (tt, ss, ff) and 646a619 (the crossings, the same bench):
`make sweep-lock`, `make sweep-window SWEEP_WINDOW_RATIOS=5504,5888,6144` and `make sweep-window
SWEEP_WINDOW_SEEDS=201,...,208`, each with `SWEEP_JOBS=8` and followed by `make sweep-table`.

| Condition | Lock time, 41 words and 8 seeds: worst, mean | Window error, 21.5, 23.0 and 24.0 with 60 seeds: worst, 99th percentile | Window error, 41 words and 8 seeds: worst, 99th percentile |
|---|---|---|---|
| tt | 59.5 us, 54.1 us | 80.1 kHz, 70.8 kHz | 83.8 kHz, 77.6 kHz |
| ss | 70.3 us, 59.1 us | 71.2 kHz, 70.9 kHz | 82.8 kHz, 77.2 kHz |
| ff | 53.3 us, 50.5 us | 73.1 kHz, 71.0 kHz | 90.6 kHz, 77.8 kHz |
| ss, -40 C, 1.71 V | 55.9 us, 50.9 us | 68.1 kHz, 66.4 kHz | 78.4 kHz, 73.8 kHz |
| ff, 85 C, 1.71 V | 64.0 us, 58.0 us | 79.8 kHz, 70.9 kHz | 81.1 kHz, 76.7 kHz |

All 4180 runs lock and hold, none crosses 80 us or 100 kHz, and none ends outside Track with the
lock flag or Failed, with no slip declared while the ring was at N. The design target of a sweep
worst of 85 kHz is met at tt, ss and both crossings and missed at ff (90.6 kHz, 21.875, seed 208).
The 60-seed sweep over all 41 words was not run.

The DAC bench over 300 mismatch samples at tt (`make dac-mismatch` at ae40796) gives a least fine
step of 3.50 nA (sample 41), a mean of 4.88 nA and a sigma of 0.34 nA, so every sample is
monotonic. The counter bench (`make counter`) was last run on the tree of 3cfd8f0; no block under
`ip/` has changed since (`notes/counter-ripple-window.md`).

### Schematic and extracted layout

The extracted figures are those of the Results table above, from the `.ci/run` of commit 3cfd8f0,
whose blocks and benches are the ones run here. The schematic figures come from one run of each
bench, `signoff sim signoff/yamtick.toml BENCH --corner C --schematic` (osc from
`signoff/yt_osc.toml`) at commits 8805b9c to 2ac6c45, outside CI, with YT_JOBS=2 (3 for the loop
bench); `make schematic-runs` reruns the set. On a schematic run `yt_osc` gets the estimated wire
loads of `ip/yt_osc_wires.spice`: each net's drawn interconnect at the kit's nominal capacitance
to substrate, which comes to 50 to 71 % of what the extraction puts on the same net, and 4.73
against 8.4 fF on a ring node (`notes/schematic-wire-loads.md`). The dac and bias_sweep benches do
not simulate `yt_osc` and give the same figures on both. The margin is the distance from the
limit, negative where the row fails, and "moved" is the extracted margin less the schematic's.

Every bench takes the trim that the sequencer chooses at its corner, and the faster schematic ring
takes a lower one: 0, 1 and 0 at tt, ss and ff against 4, 5 and 2 on the extraction. At tt and ff
the schematic ring runs above 920 MHz at band 15 even at trim 0, so its trim has run out. The trim
takes up most of the speed difference at the top code, and the schematic and extracted rows
compare rings at different DAC scales.

| Row | Limit | Corner | Schematic | Extracted | Margin, schematic | Margin, extracted | Moved |
|---|---|---|---|---|---|---|---|
| Ring range, lowest frequency (MHz) | at most 840 | tt | 661.7 | 662.6 | 178.3 | 177.4 | -0.9 |
| Ring range, lowest frequency (MHz) | at most 840 | ss | 645.5 | 643.1 | 194.5 | 196.9 | +2.4 |
| Ring range, lowest frequency (MHz) | at most 840 | ff | 758.4 | 655.7 | 81.6 | 184.3 | +102.7 |
| Ring range, highest frequency (MHz) | at least 980 | tt | 1210.0 | 1184.0 | 230.0 | 204.0 | -26.0 |
| Ring range, highest frequency (MHz) | at least 980 | ss | 1151.6 | 1113.0 | 171.6 | 133.0 | -38.6 |
| Ring range, highest frequency (MHz) | at least 980 | ff | 1407.4 | 1211.6 | 427.4 | 231.6 | -195.8 |
| Drawn oscillator at the top code, `osc_ring_high` (MHz) | at least 980 | tt | stopped | 1184.0 |  | 204.0 |  |
| Drawn oscillator at the top code, `osc_ring_high` (MHz) | at least 980 | ss | 1151.6 | 1113.0 | 171.6 | 133.0 | -38.6 |
| Drawn oscillator at the top code, `osc_ring_high` (MHz) | at least 980 | ff | 1407.4 | 1211.6 | 427.4 | 231.6 | -195.8 |
| Adjacent band overlap, least (%) | at least 25 | tt | 59.9 | 60.4 | 34.9 | 35.4 | +0.5 |
| Adjacent band overlap, least (%) | at least 25 | ss | 61.5 | 61.6 | 36.5 | 36.6 | +0.1 |
| Adjacent band overlap, least (%) | at least 25 | ff | 58.1 | 59.2 | 33.1 | 34.2 | +1.1 |
| Fine step (kHz) | at most 100 | tt | 44.2 | 42.3 | 55.8 | 57.7 | +1.9 |
| Fine step (kHz) | at most 100 | ss | 41.6 | 39.1 | 58.4 | 60.9 | +2.5 |
| Fine step (kHz) | at most 100 | ff | 54.4 | 44.7 | 45.6 | 55.3 | +9.7 |
| vring at the top band, own row (V) | at most 1.45 | tt | 1.243 | 1.365 | 0.207 | 0.085 | -0.122 |
| vring at the top band, own row (V) | at most 1.45 | ss | 1.267 | 1.405 | 0.183 | 0.045 | -0.138 |
| vring at the top band, own row (V) | at most 1.45 | ff | 1.269 | 1.325 | 0.181 | 0.125 | -0.056 |
| Highest probe of the walk and search, own row (MHz) | at most 1280 | tt | 1119.5 | 949.4 | 160.5 | 330.6 | +170.1 |
| Highest probe of the walk and search, own row (MHz) | at most 1280 | ss | 979.9 | 958.1 | 300.1 | 321.9 | +21.8 |
| Highest probe of the walk and search, own row (MHz) | at most 1280 | ff | 1302.2 | 959.8 | -22.2 | 320.2 | +342.4 |
| Fine step of 256 LSB from code 384 to 640, ring within 5 %, own row (ns) | at most 100 | tt | 12.7 | 12.4 | 87.3 | 87.6 | +0.3 |
| Fine step of 256 LSB from code 384 to 640, ring within 5 %, own row (ns) | at most 100 | ss | 14.6 | 13.6 | 85.4 | 86.4 | +1.0 |
| Fine step of 256 LSB from code 384 to 640, ring within 5 %, own row (ns) | at most 100 | ff | 11.3 | 10.5 | 88.7 | 89.5 | +0.8 |
| Phase noise at 10 MHz (dBc/Hz), estimate | at most -85 | tt | -108.7 | -109.1 | 23.7 | 24.1 | +0.4 |
| Phase noise at 10 MHz (dBc/Hz), estimate | at most -85 | ss | -107.1 | -110.6 | 22.1 | 25.6 | +3.5 |
| Phase noise at 10 MHz (dBc/Hz), estimate | at most -85 | ff | -107.0 | -109.1 | 22.0 | 24.1 | +2.1 |
| Reference spur at the LO (dBc) | at most -35 | tt | stopped | -74.2 |  | 39.2 |  |
| Reference spur at the LO (dBc) | at most -35 | ss | not run | -54.7 |  | 19.7 |  |
| Reference spur at the LO (dBc) | at most -35 | ff | not run | -67.5 |  | 32.5 |  |
| Lock flag reached and held 3 us | 1 | tt | stopped | 1 |  | 0 |  |
| Lock flag reached and held 3 us | 1 | ss | not run | 1 |  | 0 |  |
| Lock flag reached and held 3 us | 1 | ff | not run | 1 |  | 0 |  |
| Mean error over the last 3 us (kHz) | at most 100 | tt | stopped | 1 |  | 99 |  |
| Mean error over the last 3 us (kHz) | at most 100 | ss | not run | 17 |  | 83 |  |
| Mean error over the last 3 us (kHz) | at most 100 | ff | not run | 12 |  | 88 |  |
| Analog power, tracking (mW) | at most 0.7 at tt | tt | stopped | 0.666 |  | 0.034 |  |
| Model against transistors after a ratio step (%) | at most 20 | tt | stopped | 9.56 |  | 10.44 |  |
| Model against transistors after a ratio step (%) | at most 20 | ss | not run | 9.01 |  | 10.99 |  |
| Model against transistors after a ratio step (%) | at most 20 | ff | not run | 2.62 |  | 17.38 |  |
| Lock time from reset (us) | at most 80 | tt | 62.7 | 58.7 | 17.3 | 21.3 | +4.0 |
| Lock time from reset (us) | at most 80 | ss | 68.1 | 67.3 | 11.9 | 12.7 | +0.8 |
| Lock time from reset (us) | at most 80 | ff | not run | 53.5 |  | 26.5 |  |
| Worst 50 us window error (kHz) | at most 100 | tt | 81.8 | 72.5 | 18.2 | 27.5 | +9.3 |
| Worst 50 us window error (kHz) | at most 100 | ss | 79.8 | 76.1 | 20.2 | 23.9 | +3.7 |
| Worst 50 us window error (kHz) | at most 100 | ff | not run | 70.2 |  | 29.8 |  |
| 5 % supply step: no search, lock held, own row | 1 | tt | 1 | 1 | 0 | 0 | 0 |
| 5 % supply step: no search, lock held, own row | 1 | ss | 1 | 1 | 0 | 0 | 0 |
| 5 % supply step: no search, lock held, own row | 1 | ff | not run | 1 |  | 0 |  |
| Count errors in 10 reference cycles | 0 | tt | 0 | 0 | 0 | 0 | 0 |
| Count errors in 10 reference cycles | 0 | ss | stopped | 0 |  | 0 |  |
| Count errors in 10 reference cycles | 0 | ff | 0 | 0 | 0 | 0 | 0 |
| First correction toward the target | 1 | tt | 0 | 1 | -1 | 0 | +1 |
| First correction toward the target | 1 | ss | stopped | 1 |  | 0 |  |
| First correction toward the target | 1 | ff | 0 | 1 | -1 | 0 | +1 |

The loop and cycles benches failed on the schematic, and the cause has not been found. The loop bench at tt
stopped at its ratio-step comparison: in the transistor run of the ratio step the update strobe
stayed low for the whole 1.1 us, so no update followed the write, and the bench printed no figure.
The runs before that point wrote their results into its run folder: a worst reference spur of
-65.4 dBc over the six phases (a margin of 30.4 dB against 39.2 dB extracted), the lock flag high
over the last 3 us, a mean error of 15 kHz and 0.534 mW of analog power (a margin of 0.166 mW
against 0.034 mW). The cycles bench at ss stopped because the fine code stayed at its preset over
all ten instants, and at tt and ff its first correction came at the ninth instant and went the
wrong way (-27 and -39 LSB). In all three acquisition runs on the schematic the logic failed to correct toward the
target, where on the extraction it does (`notes/schematic-wire-loads.md`). The osc bench at tt stopped at its 10-minute time-out while the machine was heavily loaded; the ring
bench measures the same circuit at the same top code (1210.0 MHz at trim 0). Not run: the loop
bench at ss and ff (about 50 core minutes a corner), which would not have ended in the time
given, and the model bench at ff, which was stopped unfinished. The ring bench ran the crossings'
conditions at each corner as well. Of those runs the table keeps ss at -40 C (below) and ff at
-40 C, which is the ff corner's own temperature and supply and gives its ff figures, and the others
were stopped.

At the same code the estimate misses the extraction by 36 to 38 % of frequency, the same at every
corner and trim. The extracted points below are the trim walks at band 15 of `signoff sim
signoff/yt_osc.toml osc --corner tt,ss,ff` at commit 8805b9c on the extraction, whose top-code
figures are those of CI (1184.0, 1113.0 and 1211.6 MHz), and the schematic points are the ring
bench's walks of the runs above.

| Point | Corner | Trim | Schematic (MHz) | Extracted (MHz) | Estimate missed by |
|---|---|---|---|---|---|
| Band 15, fine 512 | tt | 3 | 1200.5 | 875.3 | +37.2 % |
| Band 15, fine 512 | tt | 4 | 1279.3 | 934.3 | +36.9 % |
| Band 15, fine 512 | ss | 3 | 1048.7 | 768.4 | +36.5 % |
| Band 15, fine 512 | ss | 4 | 1116.9 | 819.7 | +36.3 % |
| Band 15, fine 512 | ff | 1 | 1201.5 | 869.3 | +38.2 % |
| Band 15, fine 512 | ff | 2 | 1302.2 | 943.7 | +38.0 % |
| Top code, each at its own trim | tt | 0 and 4 | 1210.0 | 1184.0 | +2.2 % |
| Top code, each at its own trim | ss | 1 and 5 | 1151.6 | 1113.0 | +3.5 % |
| Top code, each at its own trim | ff | 0 and 2 | 1407.4 | 1211.6 | +16.2 % |
| Lowest code, each at its own trim | tt | 0 and 4 | 661.7 | 662.6 | -0.1 % |
| Lowest code, each at its own trim | ss | 1 and 5 | 645.5 | 643.1 | +0.4 % |
| Lowest code, each at its own trim | ff | 0 and 2 | 758.4 | 655.7 | +15.7 % |

At the crossing of ss with -40 C and 1.71 V, from the ring bench's run at that crossing within its
`--corner ss` run above:

| Row | Limit | Schematic (trim 1) | Extracted (trim 6) |
|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 616.9 MHz | 673.4 MHz |
| Ring range, highest frequency | at least 980 MHz | 1157.3 MHz | 1197.1 MHz |
| Adjacent band overlap, least | at least 25 % | 63.0 % | 63.3 % |
| Fine step | at most 100 kHz | 46.0 kHz | 47.5 kHz |
| vring at the top band (own row) | at most 1.45 V | 1.366 V | 1.504 V, open |
| Highest probe of the walk and search (own row) | at most 1280 MHz | 973.7 MHz | 965.0 MHz |

The layout took margin where the ring's load sets it. The top frequency lost 26.0, 38.6 and 195.8
MHz of margin at tt, ss and ff and keeps 133.0 MHz at ss, and vring at the top band lost 0.06 to
0.14 V of headroom, so that at ss, -40 C only the extraction crosses 1.45 V. The rows read at the
bottom of the trim range gained. On the schematic the ring runs out of trim at tt and ff, the
walk's first probe at ff reads 1302.2 MHz, over the counter's 1280 MHz, and the lowest frequency at
ff lies 81.6 MHz under its limit against 184.3 MHz on the extraction. Band overlap moved by at most
1.1 %, the fine step by 1.9 to 9.7 kHz of margin, the DAC step's settling by at most 1.0 ns, and
the phase noise at 10 MHz is 0.4 to 3.5 dB lower on the extraction. The lock time and the window
error of the model, fitted to each run, are 0.8 to 4.0 us and 3.7 to 9.3 kHz better on the
extraction at tt and ss.

### Area

`yt_osc` is 40.1 by 71.1 um, 2849.7 um2 (`yt_osc.area_um2` of `signoff/yt_osc.toml` in the same
`.ci/run`), drawn by `layout/yt_osc.tcl` from the kit's Magic device generators
(`notes/yt-osc-layout.md`). The other analog blocks are not drawn. The routed logic takes a core
of 112653 um2 with 49487 um2 of cells (Logic, above).

![yt_osc layout](img/yt_osc_layout.png)

## Power at tt

The tracking run of the `loop` bench (whole IP on transistors, ratio 23.0, tracking, counter off,
buffer loaded by the mixer switch) draws 0.666 mW from vdda and vddb at tt with the extracted
`yt_osc`, against the 0.7 mW limit and the 0.5 mW design target; the first bias drew 0.653 mW in
the `.ci/run` of c067c27, and the new bias takes about 7 uA (13 uW) more. The 0.4 mW stretch row is
missed. The DAC puts 98.3 uA into vring at 920 MHz (176.9 uW from vdda), more than the ring's
planned 150 uW, and of that the ring's own stages take 63.7 uA (114.7 uW) and the first stages of
the six taps the rest (Power by block, below). The taps and samplers take well over their planned
100 uW: the sampler taps' third stages drive a sample wire, a 0.84 um pass gate and, for every track half, a hold node of about 10
fF at the ring frequency, and each retiming flip-flop's input stage follows its hold node. At ss
and ff the power is 0.614 and 0.721 mW; the limit is judged at tt, and ff is over it by 3 %.
Sampling only in a short window before each reference edge is the first thing to try for both the
margin and the stretch row.

The logic, from the standard cells' 1.8 V supply, takes 1.62 mW more in the same state (Logic, above),
so the whole IP draws about 2.3 mW at tt in Track.

### Power by block

The power study (`make power-blocks`, `notes/power-by-block.md`) runs the loop bench's code search
and its tracking run at reference phase 0 with a zero-volt source in every block's supply pin, so
each block's average power over the loop bench's window (41 to 191 ns) is read in the same run. The
ring's stages and each tap's first stage run on vring, which the DAC feeds from vdda, so they are
costed at vdda times their current, and the DAC and bias overhead is what vdda delivers beyond the
DAC's output. `make power-blocks` at commit 76ea7fb (`signoff sim signoff/studies/power.toml
power_blocks --corner tt`), trim 4, band 14, fine 547, in uW:

| Block | From vdda | From vddb | Total | Share |
|---|---|---|---|---|
| Ring, three stages on vring | 114.7 | | 114.7 | 17.2 % |
| DAC and bias overhead (bias 45.8, DAC 19.0) | 64.8 | | 64.8 | 9.7 % |
| Sampler taps, three | 31.0 | 185.9 | 216.9 | 32.6 % |
| Samplers and retiming flip-flops | | 44.8 | 44.8 | 6.7 % |
| Counter, off, and its tap | 10.4 | 15.1 | 25.5 | 3.8 % |
| LO buffer and its tap, into the mixer gates | 10.3 | 150.4 | 160.7 | 24.1 % |
| Dummy tap and its load | 10.5 | 14.0 | 24.5 | 3.7 % |
| Reference path, ref buffer and retiming delay | | 14.3 | 14.3 | 2.1 % |
| Sum of the blocks | 241.7 | 424.5 | 666.2 | |
| Logic in Track (flow bench, tt) | | | 1617 | |

The blocks add to the run's 0.66623 mW within 0.004 uW, the extracted wire capacitance left on
vddb and vring, and the run is the loop bench's tracking deck at the same codes, whose
`analog_power_mw` read 0.666 mW at tt. The sampler taps and the LO buffer take 57 % of the analog
power between them. The counter draws only leakage while off, but its tap runs with the ring.

## Closed loop

![Settling run at tt](img/settling.png)

The settling run at tt starts in tracking 2 MHz below 920 MHz, reaches the target within about
2.3 us and raises the lock flag at about 7.1 us (read from the plot). The spikes at the updates are
charge from the steering switches into vring, seen through the fitted tuning curve. The plot was
made by `doc/plots.py` from the loop bench's tt folder of the `.ci/run` of 28e71b6, whose settling
run is the same deck and logic as that of the run above (the two differ only in the loop bench's
model comparison).

## Supply

The ring's frequency moves with vdda through the DAC's output conductance and the bias, and with
vddb through the taps' and samplers' loading. The model bench measures both at its ring point
nearest 920 MHz at the chosen trim, as ring points of the whole IP with one supply 5 % (90 mV)
high, and runs the loop model through a 5 % step of each supply in 1 us, held 100 us, and through a
ramp of both across their range (`.ci/run` of 28e71b6, `model` bench):

| | tt | ss | ff |
|---|---|---|---|
| vdda pushing | 85.1 ppm/mV, 7.15 MHz for 5 % | 103.8 ppm/mV, 8.26 MHz | 93.0 ppm/mV, 8.30 MHz |
| vddb pushing | -16.4 ppm/mV, -1.38 MHz for 5 % | -19.1 ppm/mV, -1.52 MHz | -16.2 ppm/mV, -1.44 MHz |
| Phase slip after a 5 % vdda step | 5.9 ring cycles | 8.2 | 6.6 |
| Worst 50 us window holding the vdda step | 126.0 kHz | 168.9 kHz | 140.8 kHz |
| Worst 50 us window holding the vddb step | 29.6 kHz | 35.5 kHz | 29.0 kHz |
| Lock flag and search through both steps | held, no restart | held, no restart | held, no restart |
| Supply slew that keeps every 50 us window within 100 kHz | 1.65 mV/us | 1.21 mV/us | 1.59 mV/us |

A supply that steps by 5 % therefore costs the window-error row for the 50 us windows that hold
the step; one that slews by no more than 1.2 mV/us (90 mV in 75 us) keeps it at every corner. The
tracking loop answers a lasting frequency offset with a permanent phase slip, the offset times the
0.5 us update period over the loop gain, and the lock flag holds through it because it is cleared
only after 8 us of error above LOCK_EXIT (`notes/loop-margins.md`). A step large enough to move
the ring by more than half the reference frequency, 20 MHz, would leave the loop at N ± 1 with the
flag high; the measured pushing puts a 5 % step at 7 to 8 MHz.

## Tuning

![Tuning range](img/tuning.png)

At tt the 32 bands of the extracted ring span 662.6 to 1184.0 MHz at trim 4 with adjacent bands
overlapping by at least 60.4 %, and the fine step is at most 42.3 kHz (ring bench of the run
above). At each corner and crossing the sequencer's trim puts 920 MHz in bands 13 to 17, and the
ranges at ss, -40 C (trim 6, 673.4 to 1197.1 MHz) and ff, 85 C, 1.71 V (trim 1, 632.4 to 1115.5
MHz) lie close to those at the CI corners. The top band stays inside the DAC's headroom at every
CI corner (vring 1.325 to 1.405 V), and at ss, -40 C reaches 1.504 V (`notes/bias-temperature.md`).
The ring choice and each sizing attempt are in `notes/ring-choice.md`, `notes/band-overlap.md`
and, for the drawn ring, `notes/ring-resize.md`; the trim in `notes/pvt-trim.md`. The plot was
made by `doc/plots.py` from the ring bench's folders of the `.ci/run` of 28e71b6, whose ring
bench is that of the run above.

## Phase noise

![Phase noise by source at ff](img/phase_noise.png)

The estimate at ff, the worst corner, from the pn bench of the run above on the extracted ring (see
`notes/phase-noise.md`): -109.1 dBc/Hz at 10 MHz, of which the DAC and bias give -109.5 and the
ring's own white and flicker noise -120.1 and -137.2 dBc/Hz. The DAC's cells take their gate
through a filter with a pole near 12 kHz (`notes/dac-flicker-noise.md`), which takes the bias's
noise out of the offsets below 1 MHz. The DAC and bias still give most of the noise at 10 MHz,
about 10 dB above the ring devices, mostly the thermal noise of the plain and coarse cells. The plot
was made by `doc/plots.py` from the pn bench's ff folder of the `.ci/run` of 28e71b6, whose pn
bench is that of the run above.

## Release

A release is a commit whose `.ci/run` is green in a clean clone and whose `signoff/pending` holds
only rows that three recorded attempts show out of reach. This commit is not one. Besides
`vring_top_slow_cold`, which carries its three attempts as `out_of_reach` and stands as unmet at
1.504 V, the pending list holds the two crossing misses of `make crossings`
(`osc_vring_high_slow_cold`, the same top-band point, and `correction_sign_fast_hot`), the
acquisition on the schematic with estimated wire loads, the integer check's power given as a duty
only, a finding in the plan's notes, and the CI time and bench budgets.

`signoff run signoff/yt_osc.toml --release` at commit 60c23d3 ended SIGNOFF PASS in 255 s: DRC, LVS,
extraction, `osc_ring_high` and `osc_vring_high` met at tt, ss and ff. `signoff run
signoff/yamtick.toml --release` was started twice, at 2d7c910 and at 5b2a166, and both were stopped
before their verdict, the first because two whole sign-offs side by side took 19 of the machine's
23 GB, the second to free the machine for `.ci/run`, so what it says of this configuration is not
recorded.

## Known limits of this release

- Only `yt_osc` is drawn; the bias, DAC, counter and buffer are schematics with floorplan wire
  loads.
- At ss, -40 C, 1.71 V vring reaches 1.504 V at the top band, over the 1.45 V headroom rule, out of
  reach with this ring and the 3-bit trim (`notes/vring-top-slow-cold.md`).
- At ff, 85 C, 1.71 V the cycles bench's first correction takes the wrong sign (At the crossings).
- The integer check in Track keeps the counter on for about 1 % of the time (registers.md, Integer
  check in Track). The counter's power while counting has not been measured, so the check's average
  cost is given as that duty only.
- The analog power has 5 % of margin at tt (0.666 mW) and is 3 % over at ff (0.721 mW, a corner
  the limit does not judge).
- The logic takes 1.93 mW at tt in Track (flow bench at commit 66a1311), nearly three times the analog
  blocks, most of it in the clock. Its blocks that sit idle in Track are not clock gated.
- The logic's worst setup slack over the slow and fast corners is 0.78 ns of 25 ns (flow bench at
  commit 66a1311).
- A 5 % supply step costs the window-error row for the 50 us windows that hold it (126 to 169 kHz);
  a supply slew of at most 1.2 mV/us keeps it (see Supply).
- In Track the counter is off but for a short integer check every 102.4 us, so a ring step past
  half the reference frequency leaves the loop at N ± 1 with the lock flag high until a check finds
  the slip, the next one or, when the phase is held where the counter cannot read, the one after. In
  `make ring-steps` at 66a1311 every one of 180 steps of 30 MHz and of 38 to 41 MHz was called, and
  the loop locked at N again 69 to 212 us after the step (`notes/track-check-slide.md`).
- The walk reads a probe unambiguously to about 1.26 GHz, not the counter's 1.28 GHz, where the
  count step lies near the samples (a generated case of the logic bench); the highest probe at
  every corner and crossing is 949 to 965 MHz.
- The model's band table is fitted through ring points read 16 to 26 ns after their start, and at
  ss its first period after a ratio step lies 0.9 MHz from the transistors' (`notes/step-comparison.md`).
- The whole sign-off takes longer than the 45 minutes that CI is held to: 96.5 minutes for the
  `.ci/run` of 6da51af, and 58 minutes for that of 969bbca on a host about 1.7 times faster
  (`doc/notes/ci-wall-time.md`).
