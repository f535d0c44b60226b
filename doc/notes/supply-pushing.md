# Supply pushing of the ring

The ring runs from vring, which the PMOS current DAC feeds from vdda, so a vdda step reaches the
ring only through the DAC's current. That current moves with vdda in two ways. The bias's reference
current, which every DAC cell mirrors, follows vdda, and the cells' own output conductance takes
more current as their source-drain voltage grows. vddb reaches the ring through its taps and
buffers. A lasting shift in the ring's frequency makes the tracking loop slip phase for good, so
the 50 us window error grows with the pushing (DR24 of the design review).

A 90 mV (5 %) step of vdda moved the ring at band 15, fine code 512, trim 4 by 12774 ppm at tt
(946.72 against 934.78 MHz), four times the 3 MHz that the review expected from the pn bench's 0.21
MOhm output resistance.

## Bench

`benches/pushing.sh` (bench `pushing`) runs three ring points of the whole IP at band 15, fine code
512 and the trim that the sequencer picks: nominal, vdda moved by 90 mV and vddb moved by 90 mV
(`YT_PUSH_SHIFT` sets another shift). It then splits the vdda part with DC operating points of bias
and DAC alone (`benches/pushing.spice` after `benches/dac_sweep_fixture.spice`), vring held at the
ring point's own vring:

- with vbp from the bias, the whole DAC current moves with vdda;
- with vbp held at its nominal drop below vdda, only the cells' output conductance is left, and
  the difference is the bias's share;
- the plain cell alone (band 0, fine code 0), band 15 against band 0 at fine code 0 (coarse), band
  0 at fine code 512 against fine code 0 (16 thermometer units) and fine code 31 against 0
  (binary, full scale) give each group's share with vbp held.

The DC current at the ring's vring with vdda moved against the nominal point gives the ring's own
gain in ppm per nA, which turns every group's nA per mV into ppm per mV. On the first run at tt the
sum of the DC split (143.7 ppm per mV) came within 1.3 % of the ring points (141.9).

## Where it came from

Runs `pushing` at tt, ss (85 C, 1.71 V) and ff (-40 C, 1.89 V) on commit 59b095b (`signoff sim
signoff/yamtick.toml pushing --corner tt,ss,ff`, now `make pushing`). The trim is the sequencer's
choice at each corner (4, 5 and 2). All figures are ppm of ring frequency per mV of supply, from the
90 mV step.

| Share | tt | ss | ff |
|---|---|---|---|
| vdda, ring points | 141.9 | 149.9 | 497.9 |
| bias (reference current) | 101.0 | 101.7 | 462.8 |
| DAC cells, all | 42.7 | 50.8 | 39.8 |
| plain cell | 24.8 | 29.5 | 23.5 |
| coarse cells, band 15 | 17.7 | 21.1 | 16.1 |
| thermometer units, 16 on | 0.16 | 0.21 | 0.13 |
| binary cells, full scale | 0.01 | 0.01 | 0.01 |
| vddb, ring points | -16.2 | -18.6 | -16.7 |
| reference current, in ppm of its own value | 138.5 | 138.1 | 593.9 |

The bias sets about 70 % of the vdda pushing at tt and ss. Its reference current rose by 138 ppm
per mV at tt. Device currents from operating points at 1.80 and 1.89 V split that rise into three
parts, each a mirror whose output device sees vdda and whose input device does not:

- the core mirror Xcorem, whose drain vd is fixed, raised the core current by 0.26 %;
- the copy Xcopy0 and Xcopy1, whose drains sit at vbn, added 0.6 %;
- the NMOS feed, whose drains sit at vbp and so follow vdda, added 0.36 % against the diode Xnd.

At ff the bias alone gave 463 ppm per mV. At -40 C and 1.98 V the start-up pull-up Xsup carries
0.96 uA, more than the w=1 Xsense can sink at vbn, so st rose from 0.13 to 0.65 V and Xkick drew
0.34 uA from the core's diode vbc. That current adds straight into the mirrored current, 3.3 % of
the DAC's current for the 90 mV step. At the corner's own 1.89 V st sat at 0.13 V and Xkick drew
nothing, so the rows of the CI run did not show it.

The cells' share comes from the plain and coarse cells, l=1 devices that carry about 97 uA at band
15. The stacked l=9 thermometer units and the divider's cells take no measurable part.

## Attempts

Each attempt ran `pushing` at tt (and at ff where it concerns the start-up) on an uncommitted copy
of the tree with its change, so these runs have no commit of their own.

| Attempt | Change | vdda, tt | Other figures | Run |
|---|---|---|---|---|
| S | Xsense w=2 | 141.9 | ff 497.9 to 156.4, ring point at ff unchanged (948.65 MHz) | candS_ff |
| A | S and a cascode on the copy (Xcopyc0, Xcopyc1, gate vcas one regular PMOS gate drop below vdda) | 93.7 | ff 103.1. The DAC's current at the operating code fell 5.6 % (100.32 to 94.72 uA), the ring point to 894.28 MHz | candA_tt, candA_ff |
| B | A and the NMOS mirror units at w=4 l=8 | 83.8 | reference current 63 ppm per mV, DAC current 94.74 uA | candB_tt |
| C | plain and coarse cells and Xref at l=2, same W/L | 125.5 | cells 42.7 to 25.0, DAC current 101.88 uA | candC_tt |
| D | B and C, Xref w=54 l=2 | 67.6 | DAC current 99.43 uA at the operating code | candD_tt |

D looked best in pushing, but the ring bench on it (`D_ring_tt`) moved the fine step from 42.4 to
55.1 kHz and the least overlap from 60.4 to 68.0 %. With an l=2 reference, the long fine cells
carry 30 % more against the plain and coarse cells, whose own current fell. Keeping all three
groups at their present currents would take the plain and coarse cells to about 5 times their gate
area (about 2200 against 410 um2, from DC points of bias and DAC alone with an l=1 reference). At
the kit's gate capacitance that adds about 15 pF, nearly 40 %, to the 40 pF behind the vbp filter,
and moves its 12 kHz pole and the bypass timing that goes with it. We left C out.

## Kept

The bias keeps S, A and B, with Xref narrowed from w=28 to w=26.3 (l=1), which brings the DAC back
to its earlier currents. DC points of bias and DAC alone by hand (vring held at 1.26 V, the command not
recorded) on commit 4b2d128 against its parent 59b095b:

| Corner | Plain cell | Coarse, band 15 | 16 thermometer units |
|---|---|---|---|
| tt, trim 4 | 64.81 against 64.86 uA | 32.66 against 32.68 uA | 2.802 against 2.804 uA |
| ss, trim 5 | 63.16 against 63.33 uA | 31.60 against 31.68 uA | 2.811 against 2.818 uA |
| ff, trim 2 | 63.52 against 63.94 uA | 32.35 against 32.56 uA | 2.706 against 2.724 uA |

The pushing with the kept bias (runs `E_pushing_tt`, `E_pushing_ss`, `E_pushing_ff`, commit
4b2d128), in ppm per mV:

| Share | tt | ss | ff |
|---|---|---|---|
| vdda, ring points | 85.5 | 99.7 | 92.6 |
| bias (reference current) | 43.8 | 49.4 | 53.6 |
| DAC cells, all | 42.7 | 52.1 | 39.9 |
| vddb, ring points | -16.9 | -18.1 | -16.2 |
| reference current, in ppm of its own value | 62.7 | 65.3 | 76.8 |

A 5 % vdda step now moves the ring by about 7.2 MHz at tt (941.44 against 934.26 MHz) instead of
11.9 MHz. The loop study of a supply step (doc/notes/supply-step-lock.md) puts the vdda pushing
that keeps a 5 % step inside the Track window from every code the search leaves at about 88 ppm per
mV at tt, and the one that keeps the lock flag up at about 30 ppm per mV. The kept bias meets the
first at tt only, with little margin, and neither bias nor DAC change here comes near the second.
What is left splits about evenly between the bias, mostly the core mirror Xcorem and the NMOS feed,
and the plain and coarse cells. Xcorem has 0.23 V across it at 1.71 V (ss, -40 C), so it has no
room for a cascode.

The ring bench on commit 4b2d128 (runs `E_ring_tt`, `E_ring_ss`, `E_ring_ff`), with the CI run of
main (commit 115e581) in parentheses where it has the condition:

| Condition | Trim | Lowest band | Highest band | Least overlap | Fine step | vring, band 31 |
|---|---|---|---|---|---|---|
| tt | 4 (4) | 662.6 (663.0) MHz | 1184.0 (1184.7) MHz | 60.40 (60.41) % | 42.33 (42.36) kHz | 1.365 (1.365) V |
| ss, 85 C, 1.71 V | 5 (5) | 643.1 (644.4) MHz | 1113.0 (1115.0) MHz | 61.58 (61.58) % | 39.08 (39.46) kHz | 1.405 (1.406) V |
| ff, -40 C, 1.89 V | 2 (2) | 655.7 (659.4) MHz | 1211.6 (1217.7) MHz | 59.19 (59.21) % | 44.73 (44.92) kHz | 1.325 (1.327) V |
| ss, -40 C, 1.71 V | 6 (6) | 673.5 (677.4) MHz | 1197.2 (1202.2) MHz | 63.32 (63.34) % | 47.54 (47.80) kHz | 1.504 (1.506) V |
| ff, 85 C, 1.71 V | 1 (2) | 632.4 (680.9) MHz | 1115.5 (1191.5) MHz | 58.02 (58.13) % | 38.70 (42.06) kHz | 1.200 (1.231) V |
| tt, -40 C, 1.8 V | 4 | 641.1 MHz | 1183.4 MHz | 61.55 % | 44.47 kHz | 1.408 V |
| tt, 85 C, 1.71 V | 4 | 667.6 MHz | 1165.5 MHz | 60.41 % | 41.14 kHz | 1.324 V |

Every row of the ring bench is met where it was met before. vring at the top band at ss, -40 C
still misses its 1.45 V limit, as it did on main. At ff, 85 C and 1.71 V the trim walk now keeps
trim 1 where it kept 2. With the kept bias the ring runs 0.7 to 1.1 % faster there at the same
trim, because the old bias lost current at the low supply, and the walk's two candidates sit 34.0
and 36.2 MHz from 920 MHz (886.0 and 956.2 MHz) where they sat 40.0 and 29.7 MHz away. The band
range and the fine step there follow from the lower trim. The band that holds 920 MHz is found at
every condition.

The dac bench at tt (run `E_dac_tt`) gives a least fine step of 5.27 nA (5.27 nA on main) and 4.38
nA in the worst of 30 mismatch samples (4.15 nA in the CI run). The cascode's bias branch takes
1.08 uA, but the copy and the reference now carry less, and bias and DAC together draw 138.62
against 138.42 uA from vdda at tt (band 16, fine code 512, vring held at 1.26 V,
the same DC points), 0.4 uW more.

The dac bench at the range ends (run `E_dac_ends`, tt at -40 and 85 C with 1.71 and 1.89 V) stays
monotonic with a least fine step of 5.06 to 5.47 nA. The settling of a 256 LSB fine step with the
extracted ring (bench `dac_step`, run `E_dac_step_tt`) takes 12.42 ns at tt against 11.31 ns in the
CI run, and 13.61 ns at ss (run `E_dac_step_ss`) against 13.54 ns.

The bias sweep (bench `bias_sweep`, runs `E_bias_sweep_tt`, `_ss`, `_ff`, with main's bias and DAC
in `base_bias_sweep_tt`, `_ss`, `_ff`) gives trim steps of 9.09 to 12.35 % at tt, 9.31 to 12.37 %
at ss and 9.00 to 12.34 % at ff, where main gave 8.49 to 12.34, 8.45 to 12.36 and 8.53 to 12.31 %.
The step from trim 3 to 4, the one that switches the diode's extra units, grew by about 0.6 points
with the longer units, and the range over the eight codes is 2.05 against 2.03 at tt.

The start-up bench (`benches/startup.sh` of commit 4b2d128 by hand at trim 4 with the netlists of
that commit's `pushing` runs) starts the bias and the DAC at every corner:

| Corner | Bias settles | DAC settles | Model bench of the CI run |
|---|---|---|---|
| tt | 6.79 us | 5.10 us | 6.69 and 9.10 us |
| ss | 7.50 us | 4.81 us | 7.40 and 5.12 us |
| ff | 6.34 us | 8.49 us | 6.30 and 10.59 us |

The vddb share (-16 to -19 ppm per mV) belongs to the ring's taps and buffers and is not touched
here.
