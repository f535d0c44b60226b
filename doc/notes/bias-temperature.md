# Bias over temperature and process

The DAC's scale is the bias current's, and the ring needs nearly the same current for 920 MHz at
every corner and temperature. The first bias, a constant-gm cell with an `xhigh_po` resistor, does
not follow it: its plain-cell current rises by 54 to 61 % from -40 to 85 C at each corner, while
the ring's current for 920 MHz stays between 89.6 and 103.1 uA and falls slightly with
temperature.

## The first bias, measured

We ran the ring bench (`benches/ring.sh`, extracted `yt_osc`, the schematic bias and DAC) on
commit 9ddf30c at tt, ss and ff, each at -40, 27 and 85 C on the corner's own supply (tt 1.8 V,
ss 1.71 V, ff 1.89 V), and at ff with 1.71 V at -40 and 85 C. The bench writes its eight ring
transients with their DC currents to `ring_table.txt` before it looks for the target band, so the
table exists even where the bench stops on "no band holds". The ring's current for 920 MHz comes
from those points, interpolated linearly in log f against log I between the two points around
920 MHz. Where 920 MHz lies outside the points, the two nearest are extrapolated, and the table
says so. The plain cell's current is the DC current of band 0 at fine code 0, with vring held at
the vring of that code's ring transient. The lowest and highest frequencies and the top band's
vring are those of the transients at band 0, fine code 0 and band 31, fine code 1023, and the
last column is the band that the bench found for 920 MHz (none where it stopped on "no band holds").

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

The runs are in `/work/runs/bias-study/ring-present` (the nine conditions on each corner's own
supply) and `/work/runs/bias-study/ring-present-ff171` (ff at 1.71 V). The ring's exponent
between the two points around 920 MHz, f against I, is 0.78 at tt 27 C and lies between 0.73 and
0.84 over the table. The extrapolated currents take the local exponent of the two outermost
points, and an exponent 0.05 lower would move them by 1.2 % at ss and 0.7 % at ff.

Two things follow. The ring's current for 920 MHz falls from -40 to 85 C by 4 % at tt, 6 % at ff
and 1 % at ss, so a bias with a small negative coefficient suits it better than an exactly flat
one. And the ring needs 8 to 13 % more current at ss than at ff at the same temperature, while
the first bias gives 0.81 of typical at ss and 1.30 at ff (27 C), so the process spread of the
bias and that of the ring add, and the trim has to take both.

## DC sweep of bias and DAC

`make bias-sweep` runs the `bias_sweep` bench (`benches/bias_sweep.sh` around the deck text of
`benches/bias_sweep.spice`) through `signoff sim` at tt, ss and ff, -40, 27 and 85 C and both
supplies, and `benches/bias_sweep_table.sh` prints the table and the scale ratio. Each point is
bias and DAC alone at DC: the plain cell (band 0, fine code 0, vring held at 1.16 V), band 15 at
mid-scale (1.262 V) and full scale (band 31, fine code 1023, 1.371 V), the vring estimates of
`yt_vring_estimate` for those bands. A point takes 4 to 5 s, and the 18 take 27 s at three at a
time. No point needed gmin or source stepping.

On the first bias (run `/work/runs/bias-study/sweep-present-make`, 1.71 and 1.89 V):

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
plain cell everywhere, so the ratio of either current stands for the scale. The supply moves
the scale by 2 to 3 % between 1.71 and 1.89 V, through the DAC cells' own output conductance
with vring held.
