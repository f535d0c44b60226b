# Band overlap at the top of the coarse range

The band overlap row takes the least overlap of every pair of adjacent coarse bands, as a share of
the lower band's fine range. The bands that hold 840 to 980 MHz overlap well at every run so far,
but the top of the coarse range does not, because there vring climbs into the DAC's headroom.

| Attempt | What changed | Least overlap (ring bench, tt, schematic) | Why |
|---|---|---|---|
| 1 | First DAC, fine cells with a switch on top | 24.0 % at bands 62 and 63; 31 to 35 % at bands 0 to 33 | vring reaches 1.72 V at band 63, where every cell leaves saturation and the bands compress unevenly |
| 2 | Fine bank steering into a dump held at vring (see `dac-vbp-kick.md`) | -1052 % at bands 55 and 56; 36 % at bands 8 to 13, under 25 % from band 35 (1.45 GHz, vring 1.59 V), gaps from band 42 | the fine cells now also need headroom for the steering switch and the dump amplifier, so the fine range collapses to 0.6 MHz under a 6.7 MHz band step |

Attempt 1 comes from the second ring bench run in the working tree with the first DAC, and attempt 2
from the `signoff run` made before the first landing. Neither top region is reachable in use: the
target bands sit at 8 to 13 at tt and the counter is good only to 1.28 GHz. The next attempt keeps
the whole coarse range inside the DAC's headroom at ss (vring under about 1.45 V at 1.71 V), which
means a smaller coarse step and a range that ends near 1.2 GHz. That also keeps every search probe
under the counter's limit. The row stays in the pending list until then.
