# Band overlap at the top of the coarse range

The band overlap row takes the least overlap of every pair of adjacent coarse bands, as a share of
the lower band's fine range. The bands that hold 840 to 980 MHz overlap well at every run so far,
but the top of the coarse range does not, because there vring climbs into the DAC's headroom.

| Attempt | What changed | Least overlap (ring bench, tt, schematic) | Why |
|---|---|---|---|
| 1 | First DAC, fine cells with a switch on top | 24.0 % at bands 62 and 63; 31 to 35 % at bands 0 to 33 | vring reaches 1.72 V at band 63, where every cell leaves saturation and the bands compress unevenly |
| 2 | Fine bank steering into a dump held at vring (see `dac-vbp-kick.md`) | -1052 % at bands 55 and 56; 36 % at bands 8 to 13, under 25 % from band 35 (1.45 GHz, vring 1.59 V), gaps from band 42 | the fine cells now also need headroom for the steering switch and the dump amplifier, so the fine range collapses to 0.6 MHz under a 6.7 MHz band step |
| 3 | Ring of standard-Vt PMOS (w=5 l=0.3) and low-Vt NMOS (w=1.5 l=0.3) with floorplan wire loads (see `ring-choice.md`); 32 bands; plain cell 62.5 uA and coarse step 2.0 uA at tt | 60.7 % at band 0; 61 to 66 % over every band; band 31 at full fine code reaches 1164.9 MHz at 1.425 V | the band step is 0.38 of the fine range (2.1 uA against 5.4 uA), and the range ends near 132 uA, so the top band stays inside the headroom at ss |

Attempt 1 comes from the second ring bench run in the working tree with the first DAC, and attempt 2
from the `signoff run` made before the first landing. Neither top region is reachable in use: the
target bands sat at 8 to 13 at tt and the counter is good only to 1.28 GHz.

Attempt 3 keeps the whole coarse range inside the DAC's headroom at ss. The ring was chosen first,
and the banks were sized from its measured f(I) and from DC currents of the DAC at each corner
(scratch decks). The bias is a constant-gm reference, so the plain, coarse and fine currents move
by under 5% between corners, and in current terms the ring moves by under 3.5%. The range therefore
needs little spread between corners. The lowest band's current (62.5 uA) sets about 660 MHz, well
under 800 MHz at ff, and the top band's current (132 uA at tt, about 129 uA at ss) lies inside the
window that ss allows (126.5 uA for 1080 MHz, 135.7 uA for 1.45 V). The figures of attempt 3 come from the ring bench at
tt on the schematic (`signoff sim`, the bench's present script with two jobs), with band 15 holding
920 MHz at vring 1.327 V, a fine step of 43.8 kHz and a band step of 15.0 MHz there.

The same bench at ss and ff gives the following, with one job. The ff row is taken from the
bench's 64 ring points with the overlap rule of `ringfit`, because its fine-code sweep had not
finished when this was written, so it has no fine step yet.

| Corner | Lowest band, fine 0 | Top band, full fine | vring at the top | Least overlap | Fine step |
|---|---|---|---|---|---|
| tt | 659.8 MHz | 1164.9 MHz | 1.425 V | 60.7 % (band 0) | 43.8 kHz |
| ss | 642.5 MHz | 1120.1 MHz | 1.443 V | 61.7 % (band 3) | 42.6 kHz |
| ff | 656.2 MHz | 1198.7 MHz | 1.422 V | 59.9 % (band 0) | |

At ss the top band ends 7 mV under the 1.45 V rule while it has 40 MHz over 1080 MHz. At ss the
whole-IP transients of the bench run about 3% faster and 15 mV higher in vring at a given current
than the scratch decks of `ring-choice.md`, which predicted 1.428 V there (at tt the two agree
within 0.5% and 1 mV). Taking 2 uA off the plain cell
would trade about 20 MHz of the top for 11 mV more headroom.

The ring bench of the `.ci/run` of commit 76e9809 (schematic, with the fine bank's divider LSBs)
measured the least overlap at 60.4 % at tt (band 6), 61.6 % at ss (band 7) and 38.0 % at ff (band
11), with the top band at 1156.0, 1091.9 and 1193.0 MHz and vring there at 1.422, 1.428 and
1.420 V. Every row holds at every corner. The ff overlap is well below the other corners although
the DAC's currents move little between corners, and its cause is not found yet; the tt tuning plot
also shows small steps near bands 12 and 22.

The ring bench now takes the band-end currents from operating points of bias and DAC alone, each
started from the DAC's mid-code operating point, in place of a sweep continued from point to point
with gmin stepping at every point at -40 C (`ring-bench-dc-sweep.md`). At ff it then gives a least
overlap of 59.4 % (band 6), top band 1193.0 MHz at 1.420 V, and the fine step 43.4 kHz, with no
point stepped (`signoff sim ... ring --corner ff` at commit 0b3a4a2, 5.5 minutes of wall time). The circuit was
the same in both runs, so the 38 % came from the continued sweep's band-end currents, not from
the ring or the DAC.

