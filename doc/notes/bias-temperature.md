# Bias over temperature and process

The bias is now a threshold-referenced current: the gate-source voltage of a narrow lvt NMOS
across a `res_high_po` resistor, held there by a follower, with lvt PMOS mirrors. Its current
falls by about 3 % from -40 to 85 C at tt, ss and ff, where the ring's current for 920 MHz falls
by 1 to 6 %. Half of it enters an NMOS mirror with a 3-bit trim (`pvt0` to `pvt2`) that feeds the
reference diode every DAC cell mirrors, and the trim sets the DAC's scale in steps of 8.5 to 12.3
% over 2.03 : 1. The sequencer is to choose the trim once after start-up, with the counter, at
band 15 and fine code 512. With the code nearest the ring's current for 920 MHz at each of the 18
points of the DC sweep, band 15 at mid-scale lies within 4.7 % of that current, band 0 stays under
the ring's current for 800 MHz and full scale above its current for 1080 MHz.

The first bias, a constant-gm cell with an `xhigh_po` resistor, did not follow the ring: its
plain-cell current rose by 54 to 61 % from -40 to 85 C at each corner, while the ring's current
for 920 MHz stays between about 89 and 105 uA.

| Port | Direction | Function |
|---|---|---|
| vdda | supply | 1.8 V analog supply |
| vss | supply | ground |
| en | in | enable; low clamps vbp and the core's diode to vdda and the NMOS gates to vss |
| pvt0, pvt1, pvt2 | in | trim code of the DAC's scale, 0 (lowest) to 7, static after start-up |
| vbp | out | gate of the reference diode that the DAC mirrors, decoupled to vdda |

## The first bias, measured

We ran the ring bench (`benches/ring.sh`, extracted `yt_osc`, the schematic bias and DAC) on
commit 9ddf30c at tt, ss and ff, each at -40, 27 and 85 C on the corner's own supply (tt 1.8 V, ss
1.71 V, ff 1.89 V), and at ff with 1.71 V at -40 and 85 C. The bench writes its eight ring
transients with their DC currents to `ring_table.txt` before it looks for the target band, so the
table exists even where the bench stops on "no band holds". The ring's current for 920 MHz comes
from those points, interpolated linearly in log f against log I between the two points around 920
MHz. Where 920 MHz lies outside the points, the two nearest are extrapolated, and the table says
so. The plain cell's current is the DC current of band 0 at fine code 0, with vring held at the
vring of that code's ring transient. The lowest and highest frequencies and the top band's vring
are those of the transients at band 0, fine code 0 and band 31, fine code 1023, and the last
column is the band that the bench found for 920 MHz (none where it stopped on "no band holds").

| Corner | Temperature | Supply | Plain cell | Ring current for 920 MHz | Lowest frequency | Highest frequency | vring, band 31 | Band holding 920 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.80 V | 49.0 uA | 100.3 uA | 500.4 MHz | 949.7 MHz | 1.327 V | 30 |
| tt | 27 C | 1.80 V | 63.2 uA | 98.3 uA | 646.3 MHz | 1159.0 MHz | 1.355 V | 15 |
| tt | 85 C | 1.80 V | 76.8 uA | 96.2 uA | 775.5 MHz | 1329.4 MHz | 1.402 V | 6 |
| ss | -40 C | 1.71 V | 39.9 uA | 103.1 uA, extrapolated above 781.8 MHz | 407.3 MHz | 781.8 MHz | 1.342 V | none |
| ss | 27 C | 1.71 V | 50.9 uA | 102.9 uA | 523.9 MHz | 950.8 MHz | 1.357 V | 30 |
| ss | 85 C | 1.71 V | 61.5 uA | 101.8 uA | 627.4 MHz | 1089.2 MHz | 1.392 V | 19 |
| ff | -40 C | 1.89 V | 62.7 uA | 95.7 uA | 646.4 MHz | 1199.9 MHz | 1.322 V | 14 |
| ff | 27 C | 1.89 V | 82.0 uA | 92.8 uA | 835.2 MHz | 1465.1 MHz | 1.371 V | 3 |
| ff | 85 C | 1.89 V | 100.8 uA | 89.8 uA, extrapolated below 1001.2 MHz | 1001.2 MHz | 1675.6 MHz | 1.438 V | none |
| ff | -40 C | 1.71 V | 60.9 uA | 95.1 uA | 633.6 MHz | 1176.5 MHz | 1.314 V | 16 |
| ff | 85 C | 1.71 V | 98.3 uA | 89.6 uA, extrapolated below 985.1 MHz | 985.1 MHz | 1642.0 MHz | 1.423 V | none |

The runs are `signoff sim signoff/yamtick.toml ring --corner tt,ss,ff --at temp=-40,27,85` (the nine
conditions on each corner's own supply) and `signoff sim signoff/yamtick.toml ring --corner ff
--at temp=-40,85 --at vdd=1.71` (ff at 1.71 V), both on commit 9ddf30c. The ring's exponent between
the two points around 920 MHz, f against I, is 0.78 at tt 27 C and lies between 0.73 and 0.84 over
the table. The extrapolated currents take the local exponent of the two outermost points, and an
exponent 0.05 lower would move them by 1.2 % at ss and 0.7 % at ff. The ring bench on the new bias
(below) reaches 920 MHz at both crossings and interpolates 105.1 uA at ss, -40 C (2 % above the
extrapolation) and 89.4 uA at ff, 85 C, 1.71 V.

Two things follow. The ring's current for 920 MHz falls from -40 to 85 C by 4 % at tt, 6 % at ff
and 1 % at ss, so a bias with a small negative coefficient suits it better than an exactly flat
one. And the ring needs 8 to 13 % more current at ss than at ff at the same temperature, while the
first bias gives 0.81 of typical at ss and 1.30 at ff (27 C), so the process spread of the bias
and that of the ring add, and the trim has to take both.

## DC sweep of bias and DAC

`make bias-sweep` runs the `bias_sweep` bench (`benches/bias_sweep.sh` around the deck text of
`benches/bias_sweep.spice`) through `signoff sim` at tt, ss and ff, -40, 27 and 85 C and both
supplies, and `benches/bias_sweep_table.sh` prints the table and the scale ratio. Each point is
bias and DAC alone at DC: the plain cell (band 0, fine code 0, vring held at 1.16 V), band 15 at
mid-scale (1.262 V) and full scale (band 31, fine code 1023, 1.371 V), the vring estimates of
`yt_vring_estimate` for those bands. On the first bias a point took 4 to 5 s. With the eight trim
codes of the new bias a point takes 17 to 26 s, and the 18 points take under 2 minutes at three at
a time. No point needed gmin or source stepping.

On the first bias (`make bias-sweep` on commit 290faf8, each cell at
1.71 and 1.89 V):

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, plain cell | 48.3 and 49.7 uA | 62.3 and 63.9 uA | 75.8 and 77.6 uA |
| ss, plain cell | 39.9 and 41.1 uA | 50.9 and 52.3 uA | 61.5 and 63.0 uA |
| ff, plain cell | 60.9 and 62.7 uA | 79.8 and 81.9 uA | 98.2 and 100.8 uA |
| tt, full scale | 102.1 and 105.7 uA | 130.7 and 134.7 uA | 158.1 and 162.8 uA |
| ss, full scale | 84.8 and 87.7 uA | 107.3 and 110.6 uA | 128.8 and 132.6 uA |
| ff, full scale | 128.2 and 132.6 uA | 166.6 and 171.9 uA | 203.9 and 210.2 uA |

The scale ratio, ss at -40 C and 1.71 V over ff at 85 C and 1.71 V, is 0.407 for the plain cell
and 0.416 at full scale, against a budget of at least 0.86. Full scale is 2.08 to 2.13 times the
plain cell everywhere, so the ratio of either current stands for the scale. The supply moves the
scale by 2.5 to 3.0 % between 1.71 and 1.89 V.

## The new bias

The attempts, in order:

| Attempt | Figure | Why it was left or kept |
|---|---|---|
| Constant-gm cell with `res_high_po` in place of `res_xhigh_po` | plain cell 51.8 to 74.4 uA from -40 to 85 C at tt, +43 % | The rise is the NMOS pair's, not the resistor's (see the note on `xhigh_po` below). |
| A resistor across the constant-gm cell's NMOS diode, to add a Vgs/R share | +65 to +84 % at tt, and no operating point away from zero for the shorter resistors | It moves the wrong way, and the loop gains a second stable state. |
| Vgs/R core on the DAC's own reference diode (regular PMOS) | Xm2's drain 2 mV above its source at tt, -40 C | A regular PMOS diode takes 1.19 V there. The core got its own lvt diode. |
| Trim by switched segments of the reference diode, 1.5 um fingers | the kit's model bin failed (Vsat below zero); 1 and 2 um fingers carry 2.6 and 1.7 times the current per um of 14 um fingers, and that ratio moves 9 to 12 % over temperature | Narrow fingers cannot share a mirror with the DAC's 7 to 14 um fingers. The trim moved to the NMOS side, where every unit is alike. |
| NMOS units as multi-finger devices (w=16 nf=8 and w=2) | trim code 3 to 4 stepped +4 % in place of +9 % | The kit bins its models on total width, so w=16 nf=8 carries 14 % more per finger than w=2. Every unit is now a single finger, repeated. |
| `xhigh_po` core resistor, Xm1 w=3 l=4 (regular NMOS) | scale -5 % from -40 to 85 C in simulation | ngspice drops the temperature coefficient of `xhigh_po`, so the simulated figure hides a -1.47e-3/K resistor that would raise the silicon's current by about 20 % over the range. |
| `res_high_po` (w=0.69 l=185) with a narrow lvt Xm1 (w=0.74 l=4) | scale -3.3, -3.2 and -2.9 % at tt, ss and ff (plain-cell proxy at 1.71 V, trim code 3) | Kept. Xm1 runs near its zero-coefficient point, its gate voltage moves by 4 mV over temperature, and the resistor's +0.51e-3/K is simulated. |

The `xhigh_po` body resistance in the kit's models is an expression of the voltage across it, and
ngspice applies no `tc1` to a resistance given that way. A 38 um `xhigh_po` resistor reads 80.54
kOhm at -40, 27 and 85 C, where a plain model resistor with the same `tc1` reads 1095.6 and 911.8
Ohm for 1000 Ohm. The first bias's simulated rise of 55 % is therefore its MOS pair alone, and the
tool notes' coefficient for `xhigh_po` is not what a simulation sees. The DAC's filter resistor is
`xhigh_po` too, which does not matter there.

The core needs Xm2's source (0.78 V at ss, -40 C) below the lvt diode's gate (0.92 V), and
Xcorem's drain (1.48 V) leaves it 0.23 V at 1.71 V. The copy that feeds the NMOS diode has 1.0 V
or more. In the DC sweep the supply moves the scale by 3.2 to 4.3 % between 1.71 and 1.89 V at a
fixed trim code, where it moved the first bias's by 2.5 to 3.0 %, so about 1 % of it is now the
bias's own (the lvt mirrors' output conductance), which adds to the supply pushing of DR24.

The bias draws 22.2 to 28.6 uA over the trim codes at tt and 27 C (25.2 uA at code 4), against
18.2 uA for the first bias, so analog power rises by about 13 uW at tt.

### DC sweep

`make bias-sweep` on commit 208450f (the later change of
Xsense's width does not move a DC point). The trim code is the one whose band 15 at mid-scale lies
nearest the ring's current for 920 MHz (`benches/ring_currents.txt`, the ring transients of the
first table, from the run of the same corner and temperature at the nearest supply).

| Corner | Temperature | Supply | Trim | Band 15, mid-scale | Ring for 920 MHz (band 15 off it) | Plain cell | Ring for 800 MHz | Full scale | Ring for 1080 MHz | Ring at vring 1.45 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.71 V | 4 | 99.4 uA | 100.3 uA (-0.9%) | 64.6 uA | 84.7 uA | 135.5 uA | 121.8 uA | 151.8 uA |
| tt | -40 C | 1.89 V | 4 | 103.7 uA | 100.3 uA (+3.3%) | 67.2 uA | 84.7 uA | 141.7 uA | 121.8 uA | 151.8 uA |
| tt | 27 C | 1.71 V | 4 | 98.4 uA | 98.3 uA (+0.1%) | 64.0 uA | 82.3 uA | 134.1 uA | 121.1 uA | 167.5 uA |
| tt | 27 C | 1.89 V | 4 | 102.1 uA | 98.3 uA (+3.9%) | 66.2 uA | 82.3 uA | 139.5 uA | 121.1 uA | 167.5 uA |
| tt | 85 C | 1.71 V | 4 | 96.1 uA | 96.2 uA (-0.1%) | 62.5 uA | 80.0 uA | 131.0 uA | 119.6 uA | 177.4 uA |
| tt | 85 C | 1.89 V | 4 | 99.4 uA | 96.2 uA (+3.4%) | 64.5 uA | 80.0 uA | 135.9 uA | 119.6 uA | 177.4 uA |
| ss | -40 C | 1.71 V | 5 | 101.0 uA | 103.1 uA (-2.0%) | 65.7 uA | 87.3 uA | 137.6 uA | 124.8 uA | 121.3 uA |
| ss | -40 C | 1.89 V | 5 | 105.6 uA | 103.1 uA (+2.4%) | 68.5 uA | 87.3 uA | 144.3 uA | 124.8 uA | 121.3 uA |
| ss | 27 C | 1.71 V | 5 | 100.1 uA | 102.9 uA (-2.7%) | 65.2 uA | 85.9 uA | 136.4 uA | 126.7 uA | 136.6 uA |
| ss | 27 C | 1.89 V | 5 | 104.1 uA | 102.9 uA (+1.2%) | 67.6 uA | 85.9 uA | 142.2 uA | 126.7 uA | 136.6 uA |
| ss | 85 C | 1.71 V | 5 | 97.8 uA | 101.8 uA (-3.9%) | 63.7 uA | 84.4 uA | 133.3 uA | 127.1 uA | 146.4 uA |
| ss | 85 C | 1.89 V | 5 | 101.4 uA | 101.8 uA (-0.4%) | 65.9 uA | 84.4 uA | 138.5 uA | 127.1 uA | 146.4 uA |
| ff | -40 C | 1.71 V | 2 | 95.3 uA | 95.1 uA (+0.2%) | 61.8 uA | 80.3 uA | 130.0 uA | 115.7 uA | 187.9 uA |
| ff | -40 C | 1.89 V | 2 | 99.2 uA | 95.7 uA (+3.7%) | 64.2 uA | 80.8 uA | 135.7 uA | 116.5 uA | 190.4 uA |
| ff | 27 C | 1.71 V | 2 | 94.5 uA | 92.8 uA (+1.8%) | 61.3 uA | 77.6 uA | 128.9 uA | 114.1 uA | 205.4 uA |
| ff | 27 C | 1.89 V | 1 | 88.4 uA | 92.8 uA (-4.7%) | 57.2 uA | 77.6 uA | 121.0 uA | 114.1 uA | 205.4 uA |
| ff | 85 C | 1.71 V | 2 | 92.5 uA | 89.6 uA (+3.2%) | 60.1 uA | 74.1 uA | 126.1 uA | 111.4 uA | 214.1 uA |
| ff | 85 C | 1.89 V | 1 | 86.3 uA | 89.8 uA (-3.9%) | 55.9 uA | 74.2 uA | 118.1 uA | 111.8 uA | 214.5 uA |

At one trim code (3), ss at -40 C and 1.71 V gives 0.816 of the scale of ff at 85 C and 1.71 V,
under the budget of 0.86, so the core alone does not meet it. With the codes chosen (5 and 2) the
ratio is 1.093. The chosen codes span 1 to 5 of 0 to 7: one code is left below ff and two above ss
for mismatch and for the ring's own spread. Band 15 lies within -4.7 to +3.9 % of the ring's
current for 920 MHz, against half a step (4 to 6 %). `yt_trim` in `benches/lib.sh` holds these
codes (tt 4, ss 5, ff 2, and 1 at 1.89 V above 0 C) for the benches until the logic chooses the
code.

Over 10 mismatch samples at tt (`signoff sim ... bias_sweep --corner tt --samples 10`, run
`sweep-mismatch`), the plain cell at trim code 4 spreads from 61.6 to 68.2 uA with a sigma of 2.22
uA, 3.4 % of the scale, and the trim steps stay between 7.8 and 12.7 %. The code left on either
side of the chosen ones covers about three sigma.

At ss and -40 C the full-scale current (137.6 uA) lies past the current at which the ring's vring
reaches 1.45 V, which the ring table puts near 121 uA by extrapolation. The ring bench below
confirms it.

### Ring bench on the new bias

On commit 208450f unless the run says otherwise, with the trim of `yt_trim`:

| Corner | Temperature | Supply | Trim | Lowest frequency | Highest frequency | Band overlap | Fine step | Band for 920 MHz | vring, band 31 | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.80 V | 4 | 663.0 MHz | 1185.0 MHz | 60.4 % | 42.6 kHz | 14 | 1.365 V | `ring-new-ci` |
| ss | 85 C | 1.71 V | 5 | 644.5 MHz | 1113.8 MHz | 61.6 % | 39.7 kHz | 17 | 1.405 V | `ring-new-ci` |
| ff | -40 C | 1.89 V | 2 | 659.4 MHz | 1221.1 MHz | 59.3 % | 45.3 kHz | 13 | 1.328 V | `ring-new-ci` |
| ss | -40 C | 1.71 V | 5 | 623.9 MHz | 1120.9 MHz | 63.2 % | 44.1 kHz | 17 | 1.473 V | `ring-new-ss-cold` |
| ff | -40 C | 1.71 V | 2 | 641.4 MHz | 1189.4 MHz | 59.8 % | 44.5 kHz | 15 | 1.318 V | `ring-new-ff171` |
| ff | 85 C | 1.71 V | 2 | 679.7 MHz | 1198.1 MHz | 58.7 % | 42.4 kHz | 13 | 1.234 V | `ring-new-ff171` |
| ss | 27 C | 1.71 V | 5 | 639.2 MHz | 1123.9 MHz | 62.0 % | 41.4 kHz | 17 | 1.438 V | `ring-new-171`, commit 2980631 |
| tt | 27 C | 1.71 V | 4 | 654.4 MHz | 1170.0 MHz | 60.6 % | 42.3 kHz | 15 | 1.359 V | `ring-new-171`, commit 2980631 |

Every ring row holds in every run above, the three CI corners and both crossings among them
(lowest band at most 840 MHz, highest at least 980 MHz, overlap at least 25 %, fine step at most
100 kHz), and the lowest band stays under the design target of 800 MHz and the highest over 1080
MHz. The osc bench of the drawn block (`signoff/yt_osc.toml`, tt, run `osc-new-tt`) gives 1185.0
MHz at the top code. The one target missed is vring at the top band at ss, -40 C and 1.71 V: 1.473
V against 1.45 V. That ring reaches 1080 MHz only at 129.5 uA and 1.457 V (its own ring table,
interpolated), so at that corner the two targets cannot both be met by any scale, and a top band
held to 1.45 V ends near 1063 MHz. Trim code 4 there gives 123.0 uA at full scale, about 1.44 V
and 1038 MHz, with band 15 at mid-scale (90.2 uA) 14 % under the ring's current for 920 MHz in the
same ring table (105.1 uA). With a flat bias the worst top-band headroom was expected at ff, -40
C, 1.71 V (DR23), which now gives 1.318 V.

The dac bench at tt, ss and ff without mismatch samples (`signoff sim signoff/yamtick.toml dac
--corner tt,ss,ff --samples 0` on commit 2980631) gives a least fine step of 5.26, 5.39 and 4.89 nA,
against 5.10, 5.21 and 4.78 nA on the first bias.

The cycles bench at tt (run `cycles-new-tt`, commit a592762, whole IP with the logic cosimulated)
counts no errors in its cycles and makes its first correction toward the target.

### Start-up and the start-up fault

The start-up path keeps its shape: Xsup pulls st up, Xkick then pulls the core's diode vbc down
(the first bias pulled vbp), and Xsense releases it once vbn is up. Once the core runs, st sits at
40 to 60 mV at every corner, against a kick that needs about 0.5 V. The start-up run of the model
bench (commit 3a69bf6 at tt, 2980631 at ss and ff, the same netlist) gives the bias and DAC
settled within 0.2 % of their final current 15.2, 9.9 and 14.0 us after the bias's enable at tt,
ss and ff (the DAC enabled 5 us after the bias), where the first bias took 16.2, 14.7 and 19.1 us.
The same runs put the lock time at 42.4, 42.1 and 42.4 us and the worst 50 us window error at
79.5, 83.3 and 78.3 kHz (`signoff sim signoff/yamtick.toml model --corner tt`, and `--corner ss,ff`
for the other two). The model
holds the trim fixed, so the trim search of the sequencer is not in these lock times.

Without Xkick the core can still start from leakage, which lifts vd through the lvt mirror. In a 60
us start-up transient of bias and a plain-cell load it did so at tt and ff at 85 C (between 20 and
40 us, and between 10 and 20 us after enable), but not at tt 27 C, ss 85 C or ff -40 C, the three CI
corners, where the current stayed under 0.2 uA. `tests/faults/bias_startup_missing.patch` removes
Xkick from the new cell and still applies. The model bench on a copy of 3a69bf6 with the patch
applied (`signoff sim signoff/yamtick.toml model --corner tt,ss,ff` in that copy) reports the bias
and DAC never settled and a lock time of 300 us at tt, ss and ff, so the fault is caught.

### Noise

The bias's noise reaches the ring through the DAC, and the DAC's filter takes most of it. We ran
`.noise` on the current of a plain-cell copy (w=200 l=1) whose gate sits on vbp, at tt and 27 C
with trim code 4, and took the plain cell's own noise (its gate on a quiet source) out in
quadrature. With the DAC's filter between them (315 kOhm `xhigh_po` and 40 pF of gate load) the
total at 100 kHz is 6.82 pA/rtHz against 7.25 for the first bias and 4.51 for the plain cell
alone, and at 10 MHz it cannot be told from the plain cell's own 3.67 pA/rtHz for either bias.

| Bias's share of the plain-cell current noise | 100 kHz | 10 MHz |
|---|---|---|
| first bias, no filter | 49.6 pA/rtHz | 11.0 pA/rtHz |
| new bias, no filter | 42.7 pA/rtHz | 20.8 pA/rtHz |
| first bias, through the DAC's filter | 5.7 pA/rtHz | below 0.5 pA/rtHz |
| new bias, through the DAC's filter | 5.1 pA/rtHz | below 0.5 pA/rtHz |

The new bias is quieter at 100 kHz and twice as noisy at 10 MHz unfiltered. Behind the filter both
are far below the DAC cells' own noise at 10 MHz. The pn bench on the new bias at tt (`signoff sim
signoff/yamtick.toml pn --corner tt` on commit 2980631) estimates -110.2 dBc/Hz at 10 MHz, where the
README's run of the first bias gives -110.0 dBc/Hz.

### Trim changes and the DAC's filter

A trim step moves vbp by about 8 mV, and the DAC's cells see it through the 315 kOhm filter, whose
bypass is open only while the DAC's timer tmr is low, after en or a coarse step. In a transient of
bias and DAC at tt (band 15, fine code 512, vring held at 1.262 V), a step of the trim from code 4
to 5 with the bypass closed moves the DAC's current by 12.1 uA and leaves it 82 % of the step
short after 2 us, 38 % after 10 us and within 0.2 % only 62 us after the step. The bias itself is
slow to settle there too (vbp within 0.2 % of its step after 25 us), because vbp carries the
filter's far end. With tmr emptied for 5 ns at the step, as a coarse step does, the current is
within 0.33 % of the step after 2 us and 0.02 % after 3 us, and as the timer runs out, 9 to 14 us
after the step, it moves by at most 0.25 %.

We propose that a trim change opens the bypass the way a coarse step does. `yt_dac` would take
`pvt0` to `pvt2` as ports, and each bit would get a step detector like the coarse bits' (a slow
inverter pair with its capacitor, and two NMOS pairs that empty tmr while the bit and its delayed
copy differ), 9 devices a bit and an inverter for the bit's complement. The sequencer sets the
trim with the DAC at band 15 and fine code 512, waits about 3 us after each trim step and then
counts. By that estimate a step costs about 4 us of lock time, or 12 us for the three steps of a
binary search, inside the bypass's own 15 us. A trim chosen from one count at code 4, with the
ring's exponent of about 0.78 and the trim's 12 % steps, would need a single step. The logic and
the DAC are outside this change, so the trim stays static in the benches (`yt_trim`).

## Open points

- The sweep and the ring runs above took the trim from a table of the DC sweep's codes (a function
  `yt_trim` in the benches at the time). The sequencer now chooses the trim with the counter
  (`pvt-trim.md`), the DAC opens its filter's bypass at a trim step as it does at a coarse step,
  and every bench takes the trim that the sequencer's walk gives at its corner.
- vring at the top band is 1.473 V at ss, -40 C and 1.71 V, where this ring cannot reach 1080 MHz
  below 1.45 V. The row `vring_top_slow_cold` stands in `signoff/pending` with that figure.
- The supply moves the scale by about 1 % more than with the first bias.
- The tool notes give `res_xhigh_po` a coefficient that ngspice does not apply, so the first
  bias's simulated temperature behaviour was its MOS pair alone.
