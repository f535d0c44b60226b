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
## Resize

The ring was then resized on the same branch (commit 866568f). It is now a standard-Vt PMOS of
w=2.7 l=0.18 (one finger) over a low-Vt NMOS of w=0.81 l=0.18, in place of w=5 l=0.3 over w=1.5
l=0.3: at the same drive, the shorter channel moves less gate charge against the fixed wire. The
tap second stages became a high-Vt PMOS of w=0.5 over an NMOS of w=0.64, because with the faster
ring the sampler tap outputs stayed high for 0.71 to 0.77 of a cycle at tt and ss and their
sextants came out of order. The DAC is unchanged. On the extracted block:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_high_mhz (osc bench) | 1164.4 | 1094.9 | 1207.0 | at least 980 |
| vring at the top band | 1.357 V | 1.395 V | 1.324 V | at most 1.45 V at ss |
| f_low_mhz (ring bench) | 650.0 | 629.2 | 650.7 | at most 840 |
| band_overlap_pct (ring bench) | 60.3 | 61.6 | 59.2 | at least 25 |
| fine_step_khz (ring bench) | 41.6 | 38.3 | 44.7 | at most 100 |

The osc figures come from `signoff run signoff/yt_osc.toml` on that branch (SIGNOFF PASS: DRC,
LVS, extraction and `osc_ring_high` at three corners). The ring bench figures come from a scratch
run of `benches/ring.sh` with the extracted block spliced into its cells file, because the models
configuration does not take the layout yet. A scratch pn run on the extracted block put the ring's
own flicker 5 dB higher than the old ring's at 10 MHz, and the total 0.4 to 0.5 dB higher (-110.3
against -110.8 dBc/Hz at tt), since the DAC and bias still set it.

The block is now merged, `yt_osc` has its `layout` key in the models configuration, and every
bench simulates its extraction. Putting it into the loop found the sampler-load spur and the
sampler hold lag, mended by a third tap stage (`sampler-load-spur.md`, `sampler-hold-lag.md`);
the figures of the whole IP on the extracted block are in the datasheet.
