# Ring range on the drawn yt_osc

The schematic of `yt_osc` carries floorplan estimates of its wire loads: 4 fF on each ring node,
0.3 fF on each first-stage tap output, 1 fF on the sample and hold nodes and 3 fF on the reference
and tap output wires. Every ring row of the models configuration (`ring_low`, `ring_high`,
`band_overlap`, `fine_step`) is judged on those estimates.

`yt_osc` has now been drawn from the kit's Magic device generators by a batch script (branch
`layout` of this repository, commit a3091e8, 2528 um2). It passes DRC in Magic's full rules and the
KLayout deck, LVS and capacitance extraction. The extracted loads are well above the estimates:

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| n1, n2, n3 | 9.18 to 9.22 | 4 |
| early_* (first stages of the six taps) | 2.24 to 2.38 | 0.3 |
| sample1 to sample3 | 3.7 | 1 |
| hold1 to hold3 | 5.1 to 5.7 | 1 |
| refn, refp | 6.3, 6.8 | 3 |
| clock | 9.0 | 3 |

The ring is fed a fixed current and charges every node on vring, the six first-stage outputs too,
so the drawn block runs much slower. The osc bench of that branch (the drawn block alone at the top
band and full fine code, fed by the schematic bias and DAC and loaded by the schematic counter,
buffer and mixer switch) gave `f_high_mhz` of 829.6, 793.5 and 842.9 MHz at tt, ss and ff on the
extracted block, against 1156.0, 1091.9 and 1193.0 MHz on the schematic with the estimates, and the
980 MHz that `osc_ring_high` asks for. Schematic runs at ss with lumped loads put the split at
1091.9 MHz for 4 and 0.3 fF, 997.6 MHz for 4 and 2.6 fF, 856.7 MHz for 11 and 0.3 fF and
792.9 MHz for 11 and 2.6 fF (ring node and first-stage output).

Five layout versions took the ss figure from 679.3 to 793.5 MHz. The ring stages, their node lines
and gate contacts alone extract to 5.0 fF a node, so the layout cannot bring the nodes back to the
4 fF of the estimate, and the row needs about 24 % more frequency at ss. The fix is in the ring and
its current range, not in the layout: wider ring devices against the fixed wire, a higher top
band in the DAC within the 1.45 V headroom at ss, and tap first stages that load the ring less.
The ring and DAC have not been resized yet, so the drawn block is not in the loop, the schematic
keeps its estimates, and every figure of the models configuration is a schematic figure whose
range margin the drawn block does not have.
