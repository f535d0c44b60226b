# Schematic wire loads of yt_osc

Since `yt_osc` was drawn, every bench simulates its capacitance extraction, and its schematic
`ip/yt_osc.spice` stays as LVS sees it, with no wires. Run as it is, that schematic reaches
2446.1 MHz at the top code at tt, so it says little about the margins that the layout took. For the
comparison of schematic and layout, a schematic run now adds the estimated wire loads of
`ip/yt_osc_wires.spice`. The bias, DAC, counter and buffer keep their floorplan wire loads of
`ip/analog.spice` on both kinds of run.

## How a schematic run gets the wires

`signoff sim ... --schematic` sets no variable of its own, but the netlist in `SIGNOFF_NETLIST`
then holds `yt_osc` as written in `ip/yt_osc.spice`, where an extracted run holds Magic's netlist.
`yt_setup` in `benches/lib.sh` (`yt_wire_loads`) compares the cell's element lines with
`ip/yt_osc.spice`. When they agree, the run gets a copy of the netlist that includes
`ip/yt_osc_wires.spice` just before the cell's `.ends`, so the capacitors sit on the cell's own
nets in every instance of it (`xana.xosc`, the pn bench's `xp.xosc`, `xref.xosc` and so on). An
extraction is left as it is, and a `yt_osc` that is neither stops the bench. The run prints
`wire_loads_added = 1`. The bench decks are unchanged.

## The estimate

Each net gets one capacitor to vss, its drawn interconnect at the kit's nominal capacitance to
substrate. `layout/wire_estimate.py` reads the area and perimeter of every net's poly (less the
transistor channels that it gates), local interconnect and metal 1 to 4 from Magic's flat
extraction of the drawn block, and weights them with the area and fringe values of
`sky130A.tech` (for metal 1, 25.78 aF/um2 and 40.57 aF/um). The nets take their names from the
LVS match of the same extracted run. `make schematic-wires` writes the file, and each line shows
the net's area and edge length by layer. The estimate takes the layout's wire lengths and widths,
but none of the extraction's capacitances. Like a floorplan estimate, it leaves out the coupling
between nets and the higher capacitance of metal that lies over other metal rather than field.
vss and vddb take no load.

Against the extraction (the sum of each net's capacitances in the netlist of `signoff sim
signoff/yt_osc.toml osc --corner tt,ss,ff` at commit 8805b9c, the same layout as the `.ci/run`
of 3cfd8f0) the estimate comes to 50 to 71 % of every net.

| Net | Estimate (fF) | Extracted (fF) | Estimate of extracted |
|---|---|---|---|
| n1, n2, n3 (ring) | 4.73 each | 8.41, 8.34, 8.35 | 56 to 57 % |
| vring | 26.10 | 49.87 | 52 % |
| early_s1 to early_s3, early_b to early_d (tap first stages) | 1.49, 1.43 | 2.24 to 2.38 | 63 to 64 % |
| mid_s1 to mid_s3 | 1.50 | 2.42 | 62 % |
| sample1 to sample3 | 2.66 | 4.80, 4.81, 4.81 | 55 % |
| hold1, hold2, hold3 | 3.49, 3.04, 3.23 | 6.03, 5.40, 5.50 | 56 to 59 % |
| refp, refn | 4.08, 3.75 | 6.86, 6.33 | 59 % |
| refb, refpass, refmid | 5.55, 2.39, 3.16 | 9.47, 4.77, 5.23 | 50 to 60 % |
| clock, delay1, delay2 | 6.16, 2.19, 2.07 | 9.04, 3.25, 3.12 | 66 to 68 % |
| ph_buf, ph_cnt, dummy | 0.60, 0.60, 1.54 | 1.00, 1.00, 2.16 | 60 to 71 % |

The extraction shows where the rest lies. Of n1's 8.41 fF, 3.99 fF go to vss, close to the 4.73 fF
that the estimate puts on the substrate, 2.58 fF to vring (the 10 by 10 um vring capacitor over
the ring band and the vring shield line beside the node lines), 1.47 fF to n2 and n3, and 0.36 fF
to its own taps' outputs. The estimate has no vring plate over the band and no neighbouring node
line, and those are nearly half of a ring node's load.

## What the comparison shows

Every bench that includes `yt_osc` was run once on the schematic with these loads at tt, ss and
ff (`signoff sim signoff/yamtick.toml BENCH --corner C --schematic` at commits 8805b9c to
2ac6c45), and the datasheet tables each row against the `.ci/run` of 3cfd8f0 on the extraction
(Schematic and extracted layout).

At the same code the estimate misses the extraction by 36 to 38 % of frequency at every corner and
trim: at band 15, fine 512 and trim 4 the schematic runs at 1279.3 MHz at tt and the extraction at
934.3 MHz. With 56 % of the ring nodes' load and 52 to 64 % of the tap and vring loads, the
estimate predicts a ring about a third too fast. A ring designed on this estimate would have been
sized too small, as the first drawn ring was on the floorplan estimate of 4 fF a node
(`ring-extracted-loads.md`).

Because each bench takes the trim that the sequencer chooses, the trim hides most of the miss.
The schematic takes trim 0, 1 and 0 at tt, ss and ff against 4, 5 and 2 on the extraction, and its
top code then lies only 2.2 and 3.5 % above the extraction's at tt and ss. At tt and ff the
schematic ring is above 920 MHz at band 15 even at trim 0, so its trim has run out, and at ff the
walk's first probe, at trim 2, reads 1302.2 MHz, over the 1280 MHz that `probe_max` allows. The
layout moved the ring into the middle of the trim range and took 0.06 to 0.14 V of vring's
headroom at the top band: on the schematic vring stays at 1.366 V at ss, -40 C, 1.71 V, where the
extraction reaches 1.504 V and leaves `vring_top_slow_cold` open.

What the estimate lacks on a ring node is its capacitance to the vring plate over the band and to
the neighbouring node lines, 2.58 and 1.47 fF on n1 in the extraction. Both are known once the
ring band's stack is planned, so a floorplan estimate can cost them, where a substrate-only
figure cannot.

## Runs left out

The schematic also showed a failure that the extraction does not. In the four runs that start
the loop in acquisition on transistors (the loop bench's ratio step at tt, the cycles bench at tt,
ss and ff) the logic made no correction toward the target: no update after the ratio write at tt,
the fine code held at its preset over ten cycles at ss, and a first correction of the wrong sign at
the ninth cycle at tt and ff. The counter timing that the model bench measures on the schematic at tt
(count step 4.40 and stale reads to 6.39 sextants, against 4.61 and 6.08 on the extraction) lies
within the span that the logic is built for (a step at 4.33 to 5.22 sextants, stale reads to 7.16),
so it does not explain this on its own, and the cause has not been found.
These are schematic runs, and the extraction, which CI signs off, corrects in all of them.

The datasheet lists what was not run: the loop bench at ss and ff, and the runs that had not ended
when the comparison was written. The ring bench also runs the crossings' conditions at every
corner. Of those runs the comparison keeps ss at -40 C, the real crossing, and ff at -40 C, which
is the ff corner's own temperature and supply and stands for its ff run, and the others were
stopped. `make schematic-runs` reruns the whole set with every condition.
