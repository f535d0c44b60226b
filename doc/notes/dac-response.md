# DAC step responses for the loop model

The loop model moves the ring's current at once when a code changes. `benches/dac_response.sh`
measures how the current really follows four kinds of code change, with bias and DAC on
transistors driving the fitted ring load, and writes each as a table of the remaining fraction of
the step (`dac_response_small.txt`, `_large.txt`, `_coarse.txt` and `_trim.txt`, format in the
model's `--dac-fine-small`, `--dac-fine-large`, `--dac-coarse` and `--dac-trim` options). The
model bench calls it from its own run folder:

```
PVT=4 YT_RING_LOAD="ring_a=3.392e-4 ring_vt=0.8235 ring_b=1.48" benches/dac_response.sh 14 530
```

The arguments are the band and fine code near the target. PVT is the trim that the sequencer
chooses and YT_RING_LOAD the ring load fitted at the same corner (`yt_ring_load_fit`). The script
fails when either is missing.

## Bench

The deck (`benches/dac_response.spice`) holds `yt_bias` and `yt_dac` from the run's netlist, with
every enable, code and trim bit driven by a kit buffer (`sky130_fd_sc_hd__buf_1` on vddd) as in
the other fixtures, and vdda and vddd through 1 ohm. vring drives the behavioural ring load
I = ring_a (vring - ring_vt)^ring_b through a sense source, the MIM capacitor that `yt_osc` has on
vring (its w and l are read from the netlist, as the loop bench does) and the top level's wire
loads. The codes step once, at 2 ns with 100 ps edges.

| Table | Step | Codes | Why |
|---|---|---|---|
| small | 4 LSB up | FINE - 2 to FINE + 2, moved inside FINE's unit | tracking corrections; a unit carry would be a step of its own kind |
| large | 222 LSB up | FINE to FINE + 222 (FINE - 222 to FINE near the top) | the ratio step from the target code, 222 codes by CODE_STEP for a RATIO step of 64 (`ratio-step.md`) |
| coarse | 1 band up | band BAND - 1 to BAND at fine 512 | the band search's last step, the choice between two neighbours |
| trim | 1 code up | trim PVT - 1 to PVT at band 15, fine 512 | the walk's last step |

While the band search or the trim walk probes, `yt_logic` loads fine code 512 on every cycle, so
a band step moves the coarse code alone and a trim step the trim alone, at band 15. The phase
nudge can add its offset to the fine code during a probe. It drops one cycle before the band
moves, and the bench leaves it out. The walk's last step is upwards at tt and ff (3 to 4, 1 to 2)
and downwards at ss (6 to 5, `pvt-trim.md`). The bench steps up at every corner, except from
band 1 or trim 1 when BAND or PVT is 0.

Each step runs three decks: an operating point at the new codes, a fast transient of 200 ns with a
100 ps step limit, and a slow one of 40 us with a 20 ns limit. `tools/dacresponse` reads both
transients, the fast one wherever it has data, and counts time from the instant the first
buffered code bit crosses half the supply. The switches start to conduct before their gate
crosses half the supply, so the first row is already off 1 (0.87 to 0.97 for the 222 LSB steps,
0.17 to 2.5 for the 4 LSB steps in the results below). The final value comes from the operating
point and not from the end of the run, because every step leaves a part that decays over about
10 us. The table's `tail_tau_ns` is fitted over the end of the slow run, from 10 us after a fine
step and over the second half of the time after the bypass opens for the band and trim steps.
`YT_DAC_RESPONSE_DOWN=1` adds the same fine steps downwards (`dac_response_small_down.txt` and
`_large_down.txt`), which the model does not read, and `YT_DAC_RESPONSE_STOP` sets the slow run's
length.

The script prints these figures for each step, under a `# run:` line naming the corner, commit,
run folder, codes and load:

| Figure | Meaning |
|---|---|
| `dac_NAME_settle_ns` | time after which the ring current stays within 5 % of the step from its final value |
| `dac_NAME_overshoot_pct`, `_wrong_way_pct` | largest excursion past the final value, and past the starting value against the step, in % of the step |
| `dac_small_remaining_100ns`, `dac_large_remaining_100ns` | remaining fraction once the hold loop has settled |
| `dac_coarse_remaining_1600ns`, `dac_trim_remaining_1600ns` | remaining fraction when a probe starts to count, 64 reference cycles after the step |
| `dac_NAME_bypass_open_us` | the filter bypass opens again (tmr rising through half the supply) |
| `dac_NAME_bypass_error_na`, `_bypass_error_frac` | largest error after that, and its remaining fraction |
| `dac_NAME_bypass_decay_us` | time for that error to fall to 1/e |
| `dac_NAME_tail_tau_us`, `_remaining_end` | the table's tail and its last value |

At tt the whole script took 105 s of wall time with `YT_JOBS=2` and 3.0 core minutes (173.3 s
user, 6.9 s system, run `final2_tt` with nothing else of this work running, on a machine shared
with other work). The same decks with the earlier large step took 2.5 core minutes (`final_tt`).

## Results

Runs of `benches/dac_response.sh` at commit 174e859 (`final2_tt`, `final2_ss` and `final2_ff`), by hand
with the header and netlist of the loop bench of the `.ci/run` of 115e581, at the codes and trims that
the loop bench of that CI run chose, and with the ring load fitted to that bench's nine ring
points around the band (below).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, fine, trim | 14, 530, 4 | 17, 494, 5 | 13, 640, 2 |
| Small step (nA), settle_ns, overshoot_pct | 21.6, 37.5, 17.0 | 21.3, 60.1, 540 | 20.7, 26.7, 36.8 |
| Large step codes | 530 to 752 | 494 to 716 | 640 to 862 |
| Large step (nA), settle_ns, overshoot_pct | 1196, 30.3, 9.4 | 1191, 30.3, 8.8 | 1167, 31.3, 17.2 |
| Fine steps' remaining fraction at 100 ns (small, large) | 0.012, 0.011 | 0.017, 0.022 | 0.011, 0.012 |
| Fine tail_tau_us (small, large) | 10.1, 10.4 | 11.8, 11.5 | 8.6, 9.2 |
| Band step (nA), remaining at 1.6 us | 2145, 0.00057 | 2047, 0.0040 | 2159, 0.00050 |
| Band step: bypass opens (us), error (nA), fraction of the step, decay to 1/e (us) | 14.8, 20.6, 0.96 %, 5.7 | 21.1, 15.5, 0.76 %, 7.4 | 11.5, 27.3, 1.26 %, 5.1 |
| Trim step (nA), remaining at 1.6 us | 7641, 0.021 | 10379, 0.044 | 9556, 0.0054 |
| Trim step: bypass opens (us), error (nA), fraction of the step, decay to 1/e (us) | 14.9, 20.9, 0.27 %, 5.7 | 21.0, 15.0, 0.14 %, 7.4 | 11.7, 28.5, 0.30 %, 5.2 |
| tail_tau_us (band, trim) | 11.3, 11.0 | 8.0, 8.1 | 9.4, 9.6 |

When the bypass opens the current overshoots its final value, by about as much as the 34 nA at
most that `dac-flicker-noise.md` gives for the switches' charge (there with the other sign, for
band 11 to 12 with vring held).

### What the tables show

Every code edge first kicks vring through the switches' gate charge, against the step. The kick
peaks 0.1 to 0.3 ns after the edge. It reaches 1.0 to 2.8 times a 222 LSB step and is back inside
the step within 0.5 ns, and 10 to 15 times a 4 LSB step, where it takes some nanoseconds to decay
(at tt and ff the current is still on the far side of its starting value 5 ns after the edge). The
table's 0.1 ns rows keep this, and its charge, not its height, is what the ring sees.

A fine step then leaves 1 to 2 % of itself behind for about 10 us. vring moves by about 4 mV for a
222 LSB step, and that move couples into vbpf through the cells' drain and gate capacitance
(vbpf rose by 20 uV after a step up in `try1`), where the filter's 315 kOhm holds it. With vring
held by a source instead of the ring load (`held_tt`, 419 to 641 at tt) the fraction left at
190 ns is 0.0007 against 0.011 with the load. The loop sees it as a slow error in each correction,
and the tables carry it.

A large step's time depends on the binary part of its codes. When the code crosses units, the
divider moves to another unit, and vdiv, in weak inversion on one unit's current, has to settle
again before the binary shares are right. Eight whole units alone settle within 7 ns, and the
same eight units with 29 LSB of binary part at both ends take 28 to 37 ns with 11 to 16 % of
undershoot (by-hand runs of this fixture, local load, `cmp_C` and `div_C`):

| Corner | 384 to 640, no binary part | 413 to 669, 29 LSB of binary part |
|---|---|---|
| tt | 5.0 ns, 2.5 % undershoot | 32.2 ns, 13.8 % |
| ss | 6.9 ns, 1.1 % | 37.1 ns, 11.3 % |
| ff | 3.6 ns, 3.1 % | 28.2 ns, 16.1 % |

The bench's first version centred the large step on FINE, which gave 5.2 ns at tt only because
419 to 641 carries 3 and 1 LSB of binary part. It now takes the ratio step's own codes. The small
steps move only binary bits, and at ss their current swings past its final value by up to 5.4
times the step and stays past it for about 28 ns.

The band step settles within 5 % in 78 to 246 ns. After its kick about a tenth of the step
follows with a few hundred nanoseconds, most likely the cells' gate recovering from the coarse
cells' kick through the bypass, and 0.05 to 0.4 % is left at 1.6 us, when the search's probe
starts to count. The trim step first moves the current against the step, by up to 25 % at tt and
under 2 % at ss and ff, and then settles with about 0.4 us. At 1.6 us, 2.1, 4.4 and 0.5 % of it
are left at tt, ss and ff, against the 3.1 % at tt that `yt_logic` quotes. The 0.3 % of the DAC's
current that `pvt-trim.md` saw fading over tens of microseconds after a trim step does not appear
here. Against the operating point at the new code, the 3 to 4 step at tt is within 0.06 % of the
step (5 nA) at 3 us and stays there until the bypass opens, and so is a 4 to 5 step
(`tt1/dac_response/trim45`, startup load, 1.4 % at 1.6 us, 0.06 % at 3 us).

## Against the dac_step bench

The `dac_step` bench of the last CI run reads the ring frequency within 5 % of a 256 LSB step
(384 to 640) in 11.3, 13.5 and 10.3 ns at tt, ss and ff. The same codes in this bench's fixture
(by-hand runs `cmp_tt`, `cmp_ss` and `cmp_ff`, local ring load) settle sooner:

| Corner | dac_step settle_ns (CI) | vring a cycle at a time in the CI waves, up and down | This fixture, 384 to 640 | This bench's large step |
|---|---|---|---|---|
| tt | 11.3 | 5.0, 6.9 ns | 5.0 ns, 2.5 % undershoot | 30.3 ns (530 to 752) |
| ss | 13.5 | 13.7, 9.2 ns | 6.9 ns, 1.1 % | 30.3 ns (494 to 716) |
| ff | 10.3 | 4.0, 4.8 ns | 3.6 ns, 3.1 % | 31.3 ns (640 to 862) |

The third column averages the extracted ring's vring over each ring cycle of the CI waves
(`dac_step/C/up` and `down`, step.wave and edges.txt) against the other run's level before its
step. `dac_step` judges windows of 8 ring cycles (8.7 ns) and counts to the end of the last window
outside the band, so it reads up to one window later than the ring settles. The extracted ring and
the fitted load agree on the levels (vring 1.2541 to 1.2581 V in the CI waves at tt, 1.2542 to
1.2583 V here), so with the same codes the two differ by little more than the window. At ss the CI
waves ring somewhat more (6.5 % undershoot going up, 1.1 % here). The large step of this bench
takes about 30 ns at every corner for the reason above: 384 to 640 has no binary part, so
`dac_step` never sees the divider settle.

## Ring load

`benches/startup.sh` fits the ring load over bands 0 to 31 at fine code 512. Near the target those
constants put vring 0.12 to 0.19 V above the extracted ring (1.40 V at tt for 97 uA, against
1.254 V in the CI waves), which leaves the DAC's output less headroom at ss and ff and changes the
responses:

| Corner, large step of the first version | Startup load: settle_ns, overshoot_pct, remaining at 100 ns | Local load (`final_C`) |
|---|---|---|
| tt, 419 to 641 | 6.1, 3.3, 0.024 (`tt1`) | 5.2, 5.0, 0.011 |
| ss, 383 to 605 | 188, 10.1, 0.051 (`ss`) | 36.2, 11.3, 0.021 |
| ff, 529 to 751 | 28.5, 14.8, 0.014 (`ff`) | 28.1, 12.6, 0.011 |

At ss the startup load's 5 % tail sits on the band's edge, so the settling time reads the tail.
The local loads used above are fitted to the nine ring points of the CI loop bench at each corner
(`fit.out`, bands BAND - 1 to BAND + 1) with the exponent held at the startup value, and they
match every point's vring within 0.3 mV:

| Corner | ring_a (A) | ring_vt (V) | ring_b |
|---|---|---|---|
| tt | 3.392e-4 | 0.8235 | 1.48 |
| ss | 2.389e-4 | 0.694 | 1.72 |
| ff | 4.892e-4 | 0.9075 | 1.465 |

A free three-parameter fit to the same points is poorly conditioned over their 30 mV of vring and
gave ring_b = 0.886 at ss. Below 1 the load's slope is unbounded at ring_vt, and the first
operating point of every deck failed with a time step too small (run `ss_fit`, whose folder was
not kept). The fit that feeds this bench should therefore use points around the band and keep
ring_b at or above 1.

## Bench attempts

| Attempt | What changed | Figure | Why kept or dropped |
|---|---|---|---|
| 1 | trapezoidal integration, reltol 1e-5 | the slow run's current alternated by 0.0012 of a 4 LSB step between time points, and the small step's tail fit failed on a change of sign | Gear integration |
| 2 | final value printed with `echo` | five digits, 10 nA of 98 uA | `wrdata`, nine digits |
| 3 | reltol 1e-6 against 1e-5 on a 4 LSB step at tt (`try1`) | the remaining fraction differed by 0.03 at the code edge and by under 0.005 after the first nanosecond | 1e-5 kept |

## Open items

- The model reads the upward steps only. At tt the downward steps leave the same tail (0.012 and
  0.011 of the step at 100 ns, 10.1 and 10.4 us), but the 222 LSB step down (641 to 419, first
  version) overshoots by 6.5 % and settles in 15.6 ns against 5.0 % and 5.2 ns up, and the 4 LSB
  step down overshoots by 214 % against 17 % up, because its switching kick has the other sign
  (`final_tt_down`, local load, `YT_DAC_RESPONSE_DOWN=1`).
- The small and large tables depend on which binary bits the step moves, and the divider's
  settling sets the large step's time at every corner. A fine step with a binary part in
  `dac_step` would show this on the extracted ring.
- The fine steps' 1 to 2 % tail through vbpf lies in the DAC's design and is not changed here.
