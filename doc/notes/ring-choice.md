# Ring devices and wire loads

The ring is three inverters on vring, each a standard-Vt PMOS of w=5 l=0.3 (two fingers) over a
low-Vt NMOS of w=1.5 l=0.3. With the floorplan wire loads it runs at 920 MHz from about 97 uA and
1.33 V at tt, and reaches 1080 MHz at 1.42 V at ss, inside the 1.45 V that the DAC's headroom
allows at 1.71 V.

## Floorplan loads

The loads come from a floorplan of the drawn `yt_osc`. The three stages sit in a row at 3 um
pitch over the 10 um by 10 um vring capacitor, and the six taps lie in a 15 um row below them with
the samplers beside their taps. Each ring node runs the whole tap row on its own met2 track
between vss shields, so the three nodes carry equal loads. That is 15 um of met2 at about
0.2 fF/um and 7 um of met1 drops at about 0.1 fF/um, or 4 fF a node. The per-um figures come from
the nominal values in the kit's magic extraction rules (`sky130A.tech`): met1 has 25.8 aF/um2 of
area and 40.6 aF/um of fringe a side, and met2 has 17.5 aF/um2, 37.8 aF/um of fringe, 86 aF/um2
to the met3 plate above and 50 aF/um of sidewall to a shield. The first estimates, 6 fF and then
5 fF, assumed unshielded tracks. Every figure below with 4 fF uses the final loads of `ip/analog.spice` too.

## Rings tried

All runs are scratch decks of the whole `yt_osc` fed a DC current into vring, loaded by
`yt_counter` (enabled) and `yt_buffer` into the 30 fF mixer switch as in the benches' fixture,
on the kit's combined models for the corner with the standard-cell `dfxtp`. Frequency is taken at
the buffer output over 8 cycles after 9 ns.

| Ring (PMOS / NMOS, w/l in um) | Node load | Corner | Current | Frequency | vring |
|---|---|---|---|---|---|
| first cut, 3.5/0.3 / 1.75/0.3 | 6 fF | tt | 90 uA | 782 MHz | 1.393 V |
| first cut | 5 fF | tt | 130 uA | 1068 MHz | 1.510 V |
| standard-Vt 6/0.3 / 3/0.3 | 5 fF | tt | 130 uA | 900 MHz | 1.361 V |
| same | 5 fF | ss | 160 uA | 1031 MHz | 1.416 V |
| low-Vt 3.5/0.35 / 1.75/0.3 | 5 fF | tt | 120 uA | no LO | 1.13 V |
| low-Vt 5/0.35 / 2.5/0.3 | 5 fF | tt | 90 uA | no LO | 0.97 V |
| low-Vt PMOS 3.5/0.35, NMOS 1.75/0.3 | 5 fF | tt | 130 uA | no LO | 1.23 V |
| low-Vt 2/0.35 / 1/0.3 | 5 fF | tt | 95 uA | 1200 MHz | 1.228 V |
| low-Vt 2.5/0.5 / 1.25/0.45 | 5 fF | tt | 120 uA | 1015 MHz | 1.426 V |
| low-Vt 2/0.45 / 1/0.4 | 5 fF | tt | 105 uA | 1058 MHz | 1.397 V |
| same | 4 fF | tt | 100 uA | 1089 MHz | 1.375 V |
| same | 4 fF | ss | 115 uA | 1074 MHz | 1.574 V |
| standard-Vt 3.5/0.3, low-Vt NMOS 1.25/0.3 | 4 fF | ss | 115 uA | 1075 MHz | 1.486 V |
| standard-Vt 4/0.3, low-Vt NMOS 1.5/0.3 | 4 fF | ss | 115 uA | 1067 MHz | 1.430 V |
| standard-Vt 6/0.3, low-Vt NMOS 2/0.3 | 4 fF | ss | 130 uA | 1025 MHz | 1.355 V |
| **standard-Vt 5/0.3, low-Vt NMOS 1.5/0.3** | 4 fF | ss | 130 uA | 1101 MHz | 1.434 V |

The low-Vt rings with both devices at the first cut's width run from too little vring. Below
about 1.15 V at these frequencies the taps no longer follow: the first tap stage reaches only 0.7
to 1.1 V, the second stage's NMOS cannot pull against its PMOS, and the buffer sees no edges.
The narrow low-Vt ring (2/0.45 and 1/0.4) was good at tt, 76 uA for 920 MHz with 4 fF, but the kit moves the
low-Vt PMOS threshold 90 mV further at ss than the standard one (10 mV), so at ss it needed about
1.58 V for 1080 MHz. The PMOS therefore stays standard-Vt, and the NMOS is low-Vt, whose ss shift
is small (19 mV). The wide PMOS sets the top of range at ss; 4 um left only about 13 mV of margin
and 6 um costs about 11 uA more at every frequency.

## The chosen ring at three corners

| Current | tt f / vring | ss f / vring | ff f / vring |
|---|---|---|---|
| 55 uA | 592 MHz / 1.198 V | | 589 MHz / 1.242 V |
| 70 uA | 716 MHz / 1.247 V | 708 MHz / 1.232 V | |
| 85 uA | 832 MHz / 1.292 V | 817 MHz / 1.286 V | |
| 100 uA | 940 MHz / 1.335 V | 918 MHz / 1.338 V | 958 MHz / 1.352 V |
| 115 uA | 1042 MHz / 1.376 V | 1012 MHz / 1.386 V | 1069 MHz / 1.385 V |
| 130 uA | 1139 MHz / 1.416 V | 1101 MHz / 1.433 V | 1175 MHz / 1.416 V |
| 145 uA | | 1185 MHz / 1.477 V | |

The ff column also has 677 MHz at 65 uA (1.268 V) and 802 MHz at 80 uA (1.305 V). At ff and
45 uA the LO did not toggle, which lies below the lowest band (about 62 uA).

In current terms the ring hardly moves over corners (within 3% at 100 uA), because a starved
ring's frequency follows I/(3CV) and the bias is a constant-gm reference. The gain near 920 MHz is
about 7.2 MHz/uA at tt. At 920 MHz the ring draws about 97 uA at tt, 175 uW from vdda, which is
25 uW over its 150 uW share of the power target. The narrow low-Vt ring would meet that share but
not the ss headroom.

## Sextants

The six sextants alternate in length, because a ring stage's rising and falling delays differ and
a tap's threshold does not sit exactly at the ring's midpoint. From the tap outputs of the same scratch deck they
alternate 174/188 ps at tt (97 uA), 165/197 ps at ss and 193/155 ps at ff (100 uA). The first-cut
ring gave 182/179, 170/190 and 203/156 ps (`tap-threshold.md`), so only tt moved noticeably.
