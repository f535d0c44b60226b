# Ring resized against the drawn wire

The drawn `yt_osc` ran at 793.5 MHz at ss at the top band (osc bench, extracted), 19% under the
980 MHz of `osc_ring_high`. The ring is now a standard-Vt PMOS of w=2.7 l=0.18 (one finger) over
a low-Vt NMOS of w=0.81 l=0.18, in place of w=5 l=0.3 (two fingers) over w=1.5 l=0.3. The tap
second stages changed with it, to a high-Vt PMOS of w=0.5 over an NMOS of w=0.64 (from 0.78 and
0.42, see Taps below). The layout script draws the new devices in the same floorplan, the block
passes DRC and LVS, and the osc bench on the extracted block gives these figures.

| Corner | f_high_mhz | vring_high_v | Band 0, fine 0 | vring at band 0 |
|---|---|---|---|---|
| tt | 1164.4 | 1.357 | 650.0 MHz | 1.146 V |
| ss | 1094.9 | 1.395 | 629.2 MHz | 1.152 V |
| ff | 1207.0 | 1.324 | 650.7 MHz (`f_low_mhz`) | 1.153 V |

The top-band figures and the ff band 0 point come from `signoff run signoff/yt_osc.toml` on the
extracted block (SIGNOFF PASS, DRC, LVS and the row at three corners). The tt and ss band 0
points come from the ring bench run on the same extracted block (next section).
At ss the row holds with 11.7% over 980 MHz and 6.3% over the 1030 MHz aimed at, and vring stays
55 mV under the 1.45 V of the DAC's headroom rule. The lowest band at ff ends 150 MHz under
800 MHz, and every band 0 point toggles the LO with vring near 1.15 V. The top band at ff stays
under the counter's 1.28 GHz. The DAC is unchanged. The top band runs within 0.3% of the
schematic with the estimated wire loads at ss (1091.9 MHz at 1.428 V), and at 920 MHz the ring
takes 0.5 uA more than that schematic (pn bench, below), so the analog power stays near its
0.5 mW. The loop bench, which measures the power, was not run.

## Ring rows on the extracted block

The ring bench's rows were run on the extracted `yt_osc`, with the bench's script and the
extracted block spliced into its cells file in place of the schematic (the other blocks as
schematics), because the models configuration does not yet take the layout (see below).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_low_mhz (ring_low) | 650.0 | 629.2 | 650.7 | at most 840 |
| f_high_mhz (ring_high) | 1164.4 | 1094.9 | 1207.0 | at least 980 |
| band_overlap_pct | 60.3 (band 6) | 61.6 (band 7) | 59.2 (band 6) | at least 25 |
| fine_step_khz | 41.6 | 38.3 | 44.7 | at most 100 |
| band holding 920 MHz, its vring (V) | 15, 1.255 | 18, 1.300 | 14, 1.236 | |
| vring at the top band (V) | 1.357 | 1.395 | 1.324 | at most 1.45 at ss |

One run took 6.5, 6.3 and 7.7 minutes of wall time with two jobs (tt, ss, ff), on a machine that
other benches shared. Every row holds at every corner, with a band overlap and fine step close to
those of the schematic with estimated loads (59.4 to 61.6 % and 42.6 to 43.8 kHz,
`band-overlap.md`). One run of the osc bench took 43 s at ss, 49 s at tt and 119 s at ff, where
it runs the lowest band as well.

## Why the devices shrank

The DAC feeds the ring a fixed current, so the ring runs at f = I / (3 C V), where C is all the
charge that it moves each cycle per volt of vring. The extraction fixed about 8 fF a node of
wire and the six first-stage outputs at 2.3 fF each. The old ring's own gate and junction
capacitance was larger still (the pn bench below measures 20.5 fF a node on its schematic, of
which 4 fF was estimated wire), so a wider ring only lowered vring while its own load grew
(first table below). At the same drive strength, a shorter channel cuts the gate area with
the square of L, so the ring moves less charge for the vring it needs. The limits on how far
this can go are the 1.45 V of vring at the top band at ss, the 800 MHz of the lowest band at ff,
and the taps, whose first stages stop reaching full swing above about 1.3 GHz when vring is
near 1.29 V.

## Attempts

The first rows are scratch runs of the osc deck on the extracted netlist of the old layout
(attempt 5 of `yt-osc-layout.md`), with only the ring devices' w, l and junction sizes changed in
the netlist, so their wire is the old one. The later rows start from the extraction of the
l=0.15 layout. Frequencies are at band 31, full fine code, unless another point is named.

| Ring (PMOS / NMOS, w and l in um) | Netlist | ss f_high (MHz) | ss vring (V) | Other points |
|---|---|---|---|---|
| 5/0.3 (2 fingers) / 1.5/0.3, as drawn | old layout | 793.5 | 1.393 | |
| 7.5/0.3 / 2.25/0.3 | old layout, resized | 733.8 | 1.283 | |
| 10/0.3 / 3/0.3 | old layout, resized | 671.9 | 1.218 | |
| 3.5/0.3 / 1.05/0.3 | old layout, resized | 801.3 | 1.506 | |
| 5/0.3 / 1.5/0.3, first-stage outputs at 0.3 fF | old layout, caps scaled | 873.9 | 1.440 | |
| 5/0.2 / 1.5/0.2 | old layout, resized | 1019.0 | 1.250 | |
| 5/0.15 / 1.5/0.15 | old layout, resized | no LO | 1.154 | |
| 3/0.2 / 0.9/0.2 | old layout, resized | 1014.1 | 1.402 | ff band 0: 590.8 MHz |
| 2.75/0.2 / 0.825/0.2 | old layout, resized | 1003.3 | 1.433 | |
| 2.5/0.2 / 0.75/0.2 | old layout, resized | 986.7 | 1.468 | |
| 2.5/0.18 / 0.75/0.18 | old layout, resized | 1052.8 | 1.424 | |
| 3/0.15 / 0.9/0.15 | old layout, resized | no LO | 1.291 | |
| 2.5/0.15 / 0.75/0.15 | old layout, resized | 1190.5 | 1.350 | |
| 2.25/0.15 / 0.675/0.15 | old layout, resized | 1162.8 | 1.387 | ff band 0: 748.0 MHz, ff top 1328.3 MHz |
| 2/0.15 / 0.6/0.15 | old layout, resized | 1125.9 | 1.433 | ff band 0: 737.3 MHz, ff top 1299.4 MHz |
| 2.25/0.15 (1 finger) / 0.68/0.15, drawn | l=0.15 layout | 1215.2 | 1.382 | ff band 0: 778.0 MHz, ff top 1394.8 MHz, tt top 1321.3 MHz |
| 2.4/0.16 / 0.72/0.16 | l=0.15 layout, resized | 1172.9 | 1.387 | ff band 0: 722.5 MHz |
| 2.5/0.17 / 0.75/0.17 | l=0.15 layout, resized | 1133.2 | 1.397 | ff band 0: 680.2 MHz |
| 2.7/0.18 / 0.81/0.18 | l=0.15 layout, resized | 1102.9 | 1.394 | ff band 0: 654.7 MHz |
| **2.7/0.18 / 0.81/0.18, drawn** | its own layout | **1094.8** | **1.395** | the table above |

The drawn l=0.15 ring ran the lowest band at ff within 22 MHz of 800 MHz and the top band at ff
at 1.39 GHz, above the counter's 1.28 GHz. Lengthening the channels with the widths in proportion
keeps vring at the top band where it was and slows the ring as a whole, and l=0.18 leaves margin
at both ends of the range. The ff top band (1207.0 MHz) is then under the counter's limit as
well.

In the "no LO" runs the ring itself oscillated rail to rail, but the first tap stages reached
only 1.12 V of a 1.29 V vring at about 1.3 GHz and the buffer's tap stopped toggling.

## Phase noise and power

A shorter channel raises the ring devices' flicker noise, which the loop sees close in. The pn
bench was run at tt on both rings at 920 MHz. The old ring is the schematic of `ip/yt_osc.spice`
before the layout (w=5 and 1.5 um at l=0.3 with the estimated wire loads), through
`signoff sim signoff/yamtick.toml pn --corner tt`. The new ring cannot be run that way on this
branch. Its schematic has no wire loads, and then it reaches 920 MHz at 37.6 uA, below the
DAC's lowest band (63.4 uA), so the bench stops. It was therefore run with the extracted
`yt_osc` in place of the schematic (the bench's script with the extracted block spliced into the
cells file, the other blocks as schematics). On this branch the old ring's schematic without
wire loads failed in the bench's ISF step (the delay after a kick did not decay), and the old
layout's extracted ring cannot reach 920 MHz at tt (it needed 153 uA).

| Figure (tt) | Old ring, schematic with estimated loads | New ring, extracted block |
|---|---|---|
| ring current for 920 MHz (uA) | 97.2 | 97.7 |
| vring (V) | 1.327 | 1.257 |
| DAC code (band, fine) | 15, 578 | 15, 614 |
| node capacitance (fF) | 20.5 | 16.5 |
| ISF rms (rad/fC) | 0.0371 | 0.0437 |
| `pn_100k_dbc` | -62.5 | -62.0 |
| `pn_1m_dbc` | -87.3 | -86.9 |
| `pn_10m_dbc` | -110.8 | -110.3 |
| ring devices, flicker, at 10 MHz | -141.2 | -136.2 |
| ring devices, white, at 10 MHz | -121.6 | -120.6 |
| DAC and bias at 10 MHz | -111.2 | -110.8 |

The ring devices' flicker noise rises by 5.0 dB, close to the ratio of gate areas (1.5 against
0.49 um2 for the PMOS, 4.9 dB). The DAC and bias still set the total at every offset, so the
total rises by only 0.4 to 0.5 dB at 100 kHz, 1 MHz and 10 MHz. The ring takes 0.5 uA more at
920 MHz, about 1 uW of the 0.5 mW analog power.

## Taps

The osc bench reads only the buffer tap, so the sampler taps were checked apart. A scratch deck
of the same ring point (band 16, fine code 512) saved the three sampler tap outputs
(sample1 to sample3) from 16 to 26 ns, while the samplers track, and took their crossings of
half of vddb. The table gives the share of each cycle for which a tap output is high and the two
sextant lengths that alternate. The sextants are in order when the outputs cross in the ring's
sequence (1 rising, 2 falling, 3 rising and so on).

| Ring | Second stage (high-Vt PMOS / NMOS w, um) | Netlist | Corner | LO period (ps) | High share | Sextants (ps) |
|---|---|---|---|---|---|---|
| old | 0.78 / 0.42 | old layout | tt | 1502 | 0.53 | 198 / 302 |
| old | 0.78 / 0.42 | old layout | ss | 1551 | 0.57 | 152 / 365 |
| old, band 31 | 0.78 / 0.42 | old layout | ss | 1256 | 0.54 | 153 / 265 |
| new | 0.78 / 0.42 | new layout | tt | 1067 | 0.71 | out of order |
| new | 0.78 / 0.42 | new layout | ss | 1126 | 0.77 | out of order |
| new, band 31 | 0.78 / 0.42 | new layout | ss | 917 | 0.72 | out of order |
| new | 0.42 / 0.64 | resized | tt, ss, ff | 1068, 1126, 1034 | 0.47, 0.38, 0.50 | 147 / 210, 58 / 318, 170 / 174 |
| new | 0.5 / 0.6 | resized | tt | 1069 | 0.53 | 143 / 210 |
| new | 0.42 / 0.84 | resized | tt, ss | 1081, 1115 | 0.45, 0.35 | 127 / 228, 25 / 347 |
| new | 0.78 / 0.64 | resized | ss | 1139 | 0.65 | 30 / 350 |
| new | 0.64 / 0.64 | resized | ss, ff | 1129, 1051 | 0.58, 0.58 | 97 / 280, 95 / 256 |
| **new** | **0.5 / 0.64, drawn** | its own layout | tt, ss, ff | 1072, 1121, 1041 | 0.52, 0.48, 0.54 | 153 / 201, 166 / 208, 134 / 214 |
| new, band 24 | 0.5 / 0.64, drawn | its own layout | ss | 999 | 0.45 | 113 / 224 |
| new, band 31 | 0.5 / 0.64, drawn | its own layout | tt | 860 | 0.47 | 115 / 172 |
| new, band 31 | 0.5 / 0.64, drawn | its own layout | ss | 916 | 0.41 | 72 / 234 |

With the old second stage the new ring left every sampler tap high for 0.71 to 0.77 of a cycle,
so the three outputs were all high for 40 to 110 ps each sextant pair, which the logic rejects
as state 111. The ring nodes themselves were high for 0.48 of the cycle at half of vring (tt),
and the first stages followed them. The second stage, on vddb with its input swinging only to
vring and its output loaded by the drawn sample wire and the hold capacitor while the sampler
tracks, switched well above the middle of its input swing and too slowly for the shorter cycle.
The old ring hid this, because it never ran faster than about 800 MHz at ss. The 0.5 / 0.64 um
stage switches near the middle of the swing at all three corners, and its sextants come close to
those of the schematic with estimated loads (174/188 ps at tt, 165/197 ps at ss and 193/155 ps
at ff, `ring-choice.md`). Toward the top of the range at ss they grow apart (113/224 ps at
band 24, 72/234 ps at band 31, still in order). The ring bench puts 920 MHz at band 18 at ss.
The narrower high-Vt PMOS also draws less crowbar current while the stage's input sits at vring.
The reference spur, the samplers' settling and the counter's edges were not rerun with the new
taps at this point. Once the block was in the loop, the spur and the samplers' settling failed on
the extracted block and the sampler taps took a third stage (`sampler-load-spur.md`,
`sampler-hold-lag.md`); the counter bench, outside CI, has not been rerun.

## The models configuration

Before `yt_osc` had its `layout` key in `signoff/yamtick.toml`, the benches simulated its
schematic, which has no wire loads. The new ring is then far too fast for the DAC. The ring
bench at ff (`signoff sim signoff/yamtick.toml ring --corner ff`, 8.2 minutes of wall time with
two jobs) found 1422.2 MHz at band 0 and fine code 0, with vring at 1.152 V, and stopped because
no band holds 920 MHz. The pn bench stopped in the same way at tt. These schematic figures are
far from the drawn block, which runs band 0 at 650.7 MHz at ff. Every bench of that
configuration needs the extracted `yt_osc`, which the `layout` key of the cell in
`signoff/yamtick.toml` now gives it.

## Failures met

- Below l=0.26 Magic's MOS generator gives a two-finger device one gate contact a finger, at the
  top of one finger and the bottom of the other. The ring stage takes its gate from the band
  below and passes it to the tap above, so the two fingers were left apart (LVS, three extra
  PMOS). The PMOS is now one finger, which costs a little more drain area than the shared drain of two.
- The script read the gate contacts' x positions in the order Magic wrote them, which for the
  l=0.15 device was right to left, and the gate bar joined nothing (met1.1). The list is now sorted.
- The generator snapped an NMOS width of 0.675 um to 0.68 um, so the ring's widths are now
  ones that it draws as given.
