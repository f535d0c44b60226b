# DAC settling after a fine step

## Design

The dump hold amplifier of `yt_dac` keeps vdump at vring, so that a fine cell's drain stays put
when it is steered. Its first stage is unchanged: an NMOS pair (w=1 l=4) on a 1.7 uA tail with a
PMOS current-source load on holdout. The second stage is now an NMOS follower (Xholdsf, w=4 l=0.5,
biased with 0.85 uA by Xholdsfb) that drives a wide sink (Xholdsink, w=10 l=0.5) from holdsg, one
gate drop below holdout. The sink takes Xholdsrc's 4.3 uA and the dumped fine current as before. A
Miller capacitor of 5 x 5 um (about 50 fF) from vdump to holdout sets the crossover, and the
0.4 pF capacitor on vdump is gone.

| Loop gain (loop broken at Xholdinm's gate) | Crossover | Phase margin |
|---|---|---|
| Before: w=1 l=4 sink, 6 x 6 um Miller capacitor, 0.4 pF on vdump | 4.0 to 7.9 MHz | 24 to 32 degrees |
| Now | 9.8 to 18.0 MHz | 53 to 74 degrees |

Both rows cover fine codes 0, 384 and 1023 (and 640 now), vring held at 1.12 and 1.45 V, at tt,
ss and ff, band 15, in a scratch `.ac` deck of bias and DAC (the `dac` bench's fixture with the
loop opened through 1 MH and closed for AC through 1 F). The worst margin is at code 1023, where
the sink carries least current.

## What rang

The DAC's fine current into vring overshot and then undershot for about 300 ns after a fine step.
We measured each node that could do it, in the ring-loaded run on the previous DAC
(`diag_before_tt`: the `dac_step` bench at tt with 400 ns after the step and the DAC's nodes
saved, 384 to 640 and back, band 15), and in scratch transients of bias and DAC with vring loaded
by 3 kOhm and 0.2 pF in place of the ring.

| Node | After a 256 LSB step (ring-loaded, tt) | Verdict |
|---|---|---|
| vdump | -36.5 mV at 30 ns, +17.3 mV at 100 ns, -3.8 mV at 200 ns (step up); the mirror image for the step down | rings with a period near 140 ns, the hold loop's 7 MHz |
| holdout | -85 mV at 60 ns, then -44 to -59 mV | moves by about 55 mV to set the sink's new current, and overshoots |
| vbpf | follows vdump by 20 to 50 uV (9 uV at 30 ns, 49 uV at 100 ns) | the path into the DAC current |
| vbp | -2 to +31 uV, with the same ringing | not the path into the cells, which sit behind the 315 kOhm filter |
| tmr | moves by under 20 uV, 0.7 mV below vdda | the filter's bypass stays open; the coarse step detector does not fire |
| vdac | steady within 2 uV | not a cause |
| vring | settles to its new level (+4.7 or -4.0 mV) within 3 ns | follows the DAC current; no dynamics of its own at 100 ns |
| switch and driver charge | vdump moves by 0.5 to 1.4 mV and vring by up to 3 mV within 0.5 ns | too fast to ring |

A 256 LSB step moves 8 units (1.33 uA) between vdump and vring, so the sink must change its
current by as much. The w=1 l=4 sink has little transconductance against the capacitance on
vdump (its 0.4 pF, the divider's replica and the dumped cells' drains), so the loop's second
pole lay close to its 4 to 8 MHz crossover and left 24 to 32 degrees of margin. vdump then swung
by tens of millivolts, and vbpf, the gate of every current cell, followed it by tens of
microvolts, most likely through the capacitance between vbpf and the drains and middle nodes of
the cells that sit on vdump. About 0.15 uA of DAC current follows 0.1 mV on the cells' gate
(`dac-vbp-kick.md`), so 30 to 50 uV is 45 to 75 nA, 3 to 5 % of the step. vbpf behind its 315 kOhm filter has a 13 us time constant of
its own and cannot ring at 7 MHz; it only passes on what vdump does.

Small steps ring more in proportion, because the swing on vdump is set by the loop and not by the
step. In the scratch deck with the 3 kOhm load, a 27 LSB step (500 to 527, a unit carry) overshot
by 16 % at 100 ns, undershot by 6 % at 200 ns and came within 5 % only after about 250 ns, as in
the settling runs of the `loop` bench. With the new amplifier the same step peaks at 11 % at 40 ns
and is within 5 % from about 55 ns; the 256 LSB steps of that deck peak at 3.4 to 4.6 % and are
within 5 % from 25 to 30 ns.

The same 27 LSB step into the extracted ring (`dac_step` at tt with `YT_STEP_LOW=500`,
`YT_STEP_HIGH=527` and 200 ns after the step, runs `before_small_tt` and `after_small_tt`) is
about 1 MHz, and 8-cycle windows scatter by more than 5 % of it, so the bench itself stops there
with no settling time. Read over 23 cycles, one reference period, against the mean frequency from
120 to 200 ns after the step, the previous DAC peaked at 19 % (up) and 25 % (down) of the step
near 80 ns and came back to it only near 150 ns, and the new one peaks at 6 and 10 % at 30 to
40 ns and stays within 2 % from 50 ns. The previous DAC was still moving at 120 ns, so its
figures there are approximate.

## Attempts

| Attempt | What changed | Figure (scratch `.ac` at tt, ss, ff; scratch step with the 3 kOhm load at tt) | Why kept or dropped |
|---|---|---|---|
| 0 | previous amplifier | 4.0 to 7.9 MHz, 24 to 32 degrees; 27 LSB step within 5 % after about 250 ns | the starting point |
| 1 | follower w=1 l=1, sink w=10 l=0.5, Miller 8 x 8 um, no vdump capacitor | 5.5 MHz, 82 degrees at tt, code 384; holdout 1.40 V | holdout too close to vdac at ss; crossover low |
| 2 | as 1 with the 0.4 pF kept on vdump | 5.4 MHz, 76 degrees at tt | no gain from the capacitor |
| 3 | follower w=4 l=0.5, Miller 6 x 6 um | 9.6 MHz, 78 degrees at tt | crossover could rise |
| 4 | as 3, Miller 4 x 4 um | 14 to 28 MHz, 40 to 65 degrees; 256 LSB step within 5 % in 25 ns, 4.7 % overshoot | 40 degrees at ff, code 1023 |
| 5 | as 4 with the sink w=20 l=0.5 | 15 to 24 MHz, 32 to 63 degrees | the wider sink adds more capacitance than transconductance |
| 6 (chosen) | as 4, Miller 5 x 5 um | 9.8 to 18.0 MHz, 53 to 74 degrees; see the results | |

The scratch decks were run by hand and not kept in the project, so the commit of these runs is not
recorded.

## Bench

`benches/dac_step.sh` (bench `dac_step`, row `dac_settle`) steps the fine code by 256 LSB from
384 to 640 and from 640 to 384 at the target band, with the bias and DAC on transistors, the
extracted `yt_osc` with its buffer and counter as `ip/analog.spice` wires them (counter disabled,
which leaves the ring's load as it is), the codes from the fixture's kit buffers and the supplies
through their source resistance. The target band comes from one ring point at band 16 and the DC
currents of every band's mid code, with the ring's current exponent taken as 0.7. Both transients
start from the DC operating point of bias and DAC at their first code, because the stacked fine
cells settle in microseconds from anywhere else. The ring comes within 0.2 MHz of its frequency
about 10 ns after the start, the frequency before the step is read from 12 to 24 ns, and the code
steps at 26 ns, 1 ns after a reference edge as the logic would step it. Each run's frequency
before its step is the other run's final value. Those frequencies stand 0.05 to 0.19 MHz from
the level that the same code reaches 120 to 200 ns after a step (the 400 ns run `diag_before_tt`
and the 200 ns runs below), up to 2 % of a 256 LSB step, which the 5 % band absorbs and a much
smaller step would not.

The figure is the ring frequency, read with `edges` and `tools/stepsettle` over every run of 8
ring cycles. The ring frequency is what the loop sees, and judging it takes in vring and the
ring's own response, which the DAC current alone would not. One cycle's frequency scatters by
3 to 5 % of the step (the time steps and the samplers' kick at each reference edge), too much
against a 5 % band. Windows of 8 cycles (8.7 ns) before the step lie within 1 % of their mean
(`after_step_tt`, `_ss`, `_ff`), and 8 cycles are a third of the reference period over which the
loop reads the phase. The settling time runs to the end of the last window outside 5 % of the
step, so it is late by up to one window, never early.
`overshoot_pct` is the largest window beyond the final value. `settle_ns` and `overshoot_pct` are
the worse of the two directions.

### Bench attempts

| Attempt | What changed | Figure | Why kept or dropped |
|---|---|---|---|
| 1 | codes stepped by PWL sources, then by PULSE sources, maximum time step 20 ps | both transients stopped at 75 ns, the fourth reference edge, with a time step too small | the fixture alone with the IP replaced by a resistor stopped there too, with the step's codes or static ones, and ran with 19 and 25 ps |
| 2 | maximum step 19 ps, frequency judged cycle by cycle (`diag_before_tt`) | single cycles scatter by 3 to 5 % of the step; the step up read 231 ns from one cycle near a reference edge | windows of 8 cycles |
| 3 | 8-cycle windows, step 1 ns after a reference edge, vring at the start from the tuning slope at tt | tt, ss, ff as in the results; at ss, -40 C the start was 43 mV above vring, vdump still stood 21 mV off when the step came (`diag_after_ss_m40`), the new DAC read 64.3 ns and the previous one never settled in the data | the chosen band's own ring point sets vring where the band lies more than 2 from the guess |
| 4 (kept) | as 3 with that ring point | the crossings in the results | |

## Results

`dac_step` through `signoff sim signoff/yamtick.toml dac_step`; the previous DAC through the same
bench with `ip/` of commit 9ddf30c (a copy of `signoff/yamtick.toml` that differs only in the
schematic path). The runs at tt, ss and ff are `signoff sim signoff/yamtick.toml dac_step --corner
tt,ss,ff` with the bench as it stands from commit c76c08b, and those at the crossings `--corner ss
--at temp=-40` and `--corner ff --at temp=85 --at vdd=1.71` on commit 44281e2. The last two columns
give the largest deviation of the 8-cycle frequency from its final value 30 to 110 ns after the
step, worse direction, which shows the ringing that the settling time, read against a 5 % band, may
or may not catch.

| Corner | Band, f at 384 and 640 | settle_ns, overshoot_pct before | now | Deviation after 30 ns, before | now |
|---|---|---|---|---|---|
| tt | 15, 907.74 and 917.48 MHz | 12.68 ns, 4.61 % | 11.58 ns, 3.25 % | 4.6 % | 1.5 % |
| ss | 19, 920.59 and 929.27 MHz | 84.01 ns, 11.00 % | 13.37 ns, 4.78 % | 10.9 % | 2.3 % |
| ff | 14, 908.53 and 918.84 MHz | 11.48 ns, 4.14 % | 10.38 ns, 3.27 % | 4.2 % | 1.4 % |
| ss, -40 C | 31, 762.51 and 769.50 MHz | 77.96 ns, 9.32 % | 19.02 ns, 5.76 % | 9.3 % | 2.8 % |
| ff, 85 C, 1.71 V | 0, 1007.4 and 1022.0 MHz | 11.67 ns, 4.98 % | 10.69 ns, 2.32 % | 5.0 % | 0.7 % |

The runs are `before_step_C` and `after_step_C` for C = tt, ss, ff, `_ss_m40` and `_ff_85_171`.
The band and the frequencies are those of the new DAC. The previous one chose the same bands,
and its frequencies lie about 0.1 MHz higher, as its DC currents do (below).

Before the change the 256 LSB step rang by 4 to 5 % at tt and ff and by 11 % at ss, where it came
within 5 % only at 84 ns. At tt the ringing stood at the band's edge: a diagnostic run on the
previous DAC with the step at 20 ns instead of 26 ns (`diag_before_tt`, 400 ns after the step)
read 5.35 % and 57 ns for the step down. Now both directions are within 5 % about 10 to 13 ns
after the code changes, about the first window that lies wholly after the step, and within 2.3 %
from 30 ns on at tt, ss and ff.

At the two crossings the target lies outside the DAC's range with the present bias (DR21): the
band chooser clamps to band 31 at ss, -40 C (763 MHz) and to band 0 at ff, 85 C, 1.71 V
(1007 MHz). The step there is judged at those bands. At ss, -40 C the previous DAC rang by 9 %
and came within 5 % at 78 ns; the new one overshoots by 5.8 % in the first 10 ns and is within
5 % from 19 ns and within 2.8 % from 30 ns. The first runs at the crossings
(`after_step_ss_m40_first`, `before_step_ss_m40_first` and the two `_ff_85_171_first`) started
vring 43 and 36 mV away from the ring's level, and are the bench's attempt 3 above.

`dac` bench, before and after (`--samples 0`, band 16):

| Corner | fine_step_min_na | fine_lsb_na | fine_range_ua | carry_step_min_lsb | share_drift |
|---|---|---|---|---|---|
| tt, before, after | 5.103, 5.113 | 5.2920, 5.2916 | 5.4137, 5.4133 | 1.0205, 1.0170 | 0.00212, 0.00044 |
| ss, before, after | 5.214, 5.218 | 5.2980, 5.2976 | 5.4198, 5.4194 | 1.0515, 1.0507 | 0.00217, 0.00074 |
| ff, before, after | 4.781, 4.799 | 5.1824, 5.1820 | 5.3016, 5.3012 | 1.0442, 1.0365 | 0.00198, 0.00042 |

The runs are `before_dac_C` and `after_dac_C`. The LSB and the range move by less than 1 in
10^4, and every step stays positive. The offset of vdump against vring is 1.6 to 2.0 mV at tt
over codes 0 to 1023 (vring 1.30 V), against 3.0 to 4.7 mV before, and it moves less with the
dumped current, which is why the shares' drift with the unit (`share_drift`,
`dac-basis-sweep.md`) fell by a factor of 3 to 5. Over the `.ac` grid above the offset lies
between -7.6 and +3.7 mV, against -10.6 and +3.2 mV before.

Mismatch, `dac` bench at tt with `--samples 5` (`before_dac_mm5`, `after_dac_mm5`):

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| fine_step_min_na, before | 4.822 | 4.789 | 4.552 | 5.214 | 5.197 |
| fine_step_min_na, now | 4.858 | 4.499 | 4.470 | 5.311 | 4.951 |
| carry_step_min_lsb, before | 0.970 | 1.012 | 1.049 | 1.024 | 0.995 |
| carry_step_min_lsb, now | 0.978 | 0.992 | 1.045 | 1.027 | 0.974 |

Every sample stays monotonic. The new devices change the netlist ahead of the fine units, so a
sample's seed need not put the same draw on the same device as before, and it is the spread that
compares. The 30 samples of the `dac_monotonic_mismatch` row (`after_dac_mm30`, `-j 3`) are all
monotonic, with the least step 3.87 nA in sample 15 and 3.87 to 5.36 nA over the samples; the
README's figure for the previous DAC is 3.46 nA (sample 21, `.ci/run` of c067c27).

`ring` bench at tt (`YT_JOBS=1`, `before_ring_tt`, `after_ring_tt`):

| Figure | Before | Now |
|---|---|---|
| f_low_mhz | 646.27 | 646.35 |
| f_high_mhz | 1158.98 | 1158.12 |
| band_overlap_pct | 60.36 | 60.40 |
| fine_step_khz | 41.33 | 41.08 |
| fine_step_min_na | 5.091 | 5.101 |
| target_band, vring_target_band_v | 15, 1.2533 | 15, 1.2533 |
| vring_top_v | 1.3546 | 1.3543 |

The low end, the overlap and the target band hold. fine_step_khz fell by 0.6 % and f_high_mhz by
0.86 MHz (0.074 %), while the DC current at band 31, code 1023 fell by only 8 nA (0.006 %, 132.921
against 132.913 uA), so the ring point at that code (26 ns, read from 16 to 26 ns) moved more than
the current. The same two points run to 76 ns (scratch copies of the bench's decks) read 1158.5 to
1159.1 MHz before and 1158.1 to 1159.2 MHz now in 10 ns windows from 16 to 76 ns, so the shift
lies within the point's own wander after its start. Every DC current of the ring bench is 5 to
8 nA lower than before. The follower's current through the header and the supply's 1 Ohm leaves
vdac 6 uV lower, and the current into vring 8.1 nA lower, in operating points of bias and DAC at
tt (band 15, code 384, vring held at 1.30 V).

## Cost

The `dac_step` run at tt took 232 s of user time and 145 s of wall time (`after_step_tt`, run
alone of this work's jobs, with other work on the machine): 3.9 core minutes, over the 3 that
were aimed at. The two transients of 136 ns took 97 and 88 s; the ring point, the DC currents and
the operating points took the rest. 110 ns after the step is kept, so that a late excursion
before the 100 ns limit is seen; the window before the step cannot be shorter than the ring's
start. At its three corners the bench adds about 12 core minutes to the sign-off run, which the
CI budget in `ci-wall-time.md` does not count yet. Outside 2 bands of the guess, as at the
crossings, it runs one more ring point.

The fix adds two transistors and removes one MIM capacitor of 196 um2. The follower's 0.85 uA
from vdac adds about 1.5 uW (operating point at tt, band 15, code 384, where the sink carries
7.65 uA).

## What the change touches

vdump's dynamics and its offset change, and vdump no longer has a capacitor against ground: a
switching kick on vdump is now taken by the loop within about 20 ns instead of by 0.4 pF. vring
sees the same input device of the hold amplifier as before. The reference spur and the power of
the `loop` bench have not been rerun.

## Open items

- The bench steps by 256 LSB only. Small steps ring more in proportion (the 27 LSB steps
  above), and judging one needs longer windows and a final value from a longer run, which costs
  more than the bench's share.
- The loop model's DAC settling and the `loop` bench's model agreement were not rerun with the
  new amplifier.
