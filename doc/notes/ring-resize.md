# Ring resized against the drawn wire

The drawn `yt_osc` ran at 793.5 MHz at ss at the top band (osc bench, extracted), 19% under the
980 MHz of `osc_ring_high`. The ring is now a standard-Vt PMOS of w=2.7 l=0.18 (one finger) over
a low-Vt NMOS of w=0.81 l=0.18, in place of w=5 l=0.3 (two fingers) over w=1.5 l=0.3. The layout
script draws the new devices in the same floorplan. The block passes DRC and LVS, and the osc
bench on the extracted block gives these figures.

| Corner | f_high_mhz | vring_high_v | f_low_mhz (band 0, fine 0) | vring at band 0 |
|---|---|---|---|---|
| tt | 1164.4 | 1.357 | 650.0 | 1.146 |
| ss | 1094.8 | 1.395 | 630.4 | 1.152 |
| ff | 1207.5 | 1.324 | 650.3 | 1.153 |

The f_high and vring_high figures and the ff band 0 point come from
`signoff sim signoff/yt_osc.toml osc --corner C` on the extracted block. The tt and ss band 0
points come from scratch runs of the same deck (`yt_ring_point 0 0` on the extracted netlist).
At ss the row now holds with 11.7% over 980 MHz and 6.3% over the 1030 MHz aimed at, and vring
stays 55 mV under the 1.45 V of the DAC's headroom rule. The lowest band at ff ends 150 MHz under
800 MHz, and every band 0 point toggles the LO with vring at 1.15 V. The DAC is unchanged.

## Why the devices shrank

The DAC feeds the ring a fixed current, so the ring runs at f = I / (3 C V), where C is all the
charge that it moves each cycle per volt of vring. The extraction fixed about 8 fF a node of
wire and the six first-stage outputs at 2.3 fF each. The old ring added about as much again in
its own gate and junction capacitance, so a wider ring only lowered vring while its own load
grew (first table below). At the same drive strength, a shorter channel cuts the gate area with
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
at both ends of the range. The ff top band (1207.5 MHz) is then under the counter's limit as
well.

In the "no LO" runs the ring itself oscillated rail to rail, but the first tap stages reached
only 1.12 V of a 1.29 V vring at about 1.3 GHz and the buffer's tap stopped toggling.

## Failures met

- Below l=0.26 Magic's MOS generator gives a two-finger device one gate contact a finger, at the
  top of one finger and the bottom of the other. The ring stage takes its gate from the band
  below and passes it to the tap above, so the two fingers were left apart (LVS, three extra
  PMOS). The PMOS is now one finger, which costs a little more drain area than the shared drain of two.
- The script read the gate contacts' x positions in the order Magic wrote them, which for the
  l=0.15 device was right to left, and the gate bar joined nothing (met1.1). The list is now sorted.
- The generator snaps the NMOS width of 0.675 um to 0.68 um, so the schematic gives the drawn
  width.
