# yt_osc layout

`yt_osc` is drawn by `layout/yt_osc.tcl`, which Magic runs in batch (`make layout`) to write
`build/layout/yt_osc.gds`. Every transistor and MIM capacitor comes from the kit's Magic device
generators with the schematic's w, l and nf, the flip-flops and their well taps are the kit's
`sky130_fd_sc_hd__dfxtp_1` and `sky130_fd_sc_hd__tapvpwrvgnd_1`, and the script paints only the
wires between them. The block is 40.1 by 71.1 um (2849.7 um², `yt_osc.area_um2` of
`signoff run signoff/yt_osc.toml` in the `.ci/run` of c067c27; 2504 um² before the sampler taps'
third stages). `make layout-image` draws `doc/img/yt_osc_layout.png`.

![yt_osc layout](../img/yt_osc_layout.png)

## Floorplan

The rows run across the block between metal1 rails, and three metal2 spines on the left join the
rails of each supply, vring outermost, then vddb, then vss next to the reference buffer and
retiming delay. From the top down the rows hold the vddb second stages of the buffer, counter
and dummy taps with the dummy load, the vring first stages of those taps, the ring, the vring first
stages of the sampler taps, their vddb second and third stages, the samplers with the reference
buffer and retiming delay, the hold capacitors with the hold and clock wires, and the flip-flop
row. A third stage sits under its second stage in the same column and takes its gate from the
second stage's output at its PMOS's outer gate contact.

The three ring stages sit at a 2.6 um pitch with the PMOS above and the NMOS below a 3 um band,
each a single finger with the NMOS centred under the PMOS.
The band holds five metal1 lines: a vring shield, n1, n2, n3 and a vss shield. Each node line runs
the width of the ring, so the three nodes carry the same wire and their extracted loads agree to
0.04 fF. The gates cross the band in local interconnect under the lines and the drains reach their
output line in metal2. Each ring node feeds one tap above the ring and one below it. A tap's first
stage sits in the ring stage's own column and takes its gate from the ring stage's far gate
contact, across the rail in metal2, and its second stage is fed at its outer gate contact in the
same way. The 10 by 10 um vring capacitor lies over the ring. Its top plate reaches the vring rail
at its left and its bottom plate the vss rail at its right.

Each sampler sits under its tap at the same pitch. refp and refn run in metal3 from the reference
buffer on the left and drop to every sampler through identical stubs. The three 1 by 1 um hold
capacitors are under the samplers. The middle one sits 2.6 um lower, because at a 2.6 um pitch a
MIM's own plate would come within 1.34 um of the next MIM (capm.11).

Every tap inverter, sampler, reference-buffer device and the dummy load carries the generator's
guard ring, with the ptap on vss and the ntap on the device's own supply. The ring stage devices
have none. They share the merged vring well and the substrate with the tap rings in the rows next
to them. The flip-flop row has a well tap at each end and between the cells. vss is the only net on
the substrate. Every port is labelled in the top cell, on metal1 for the supplies and states and
on metal2 for ref, ph_buf and ph_cnt.

## Highest frequency

The osc bench (`benches/osc.sh`) runs the block at the top band and full fine code, fed by the
schematic bias and DAC and loaded by the schematic counter, buffer and mixer switch. At ff it
also runs the lowest band at fine code 0 (`f_low_mhz`, for information). The figures below come
from `signoff run signoff/yt_osc.toml` in the `.ci/run` of commit c067c27 (SIGNOFF PASS), with the
ring of `ring-resize.md` and the sampler taps' third stages of 2.0 over 1.0 um
(`sampler-load-spur.md`, `sampler-hold-lag.md`). With third stages of 1.0 over 0.5 um (commit
838513d) the block ran at 1159.3, 1091.8 and 1200.5 MHz, and before the third stages at 1164.4,
1094.9 and 1207.0 MHz. The first layout, with the ring of
w=5 and 1.5 um at l=0.3, ran at 829.6, 793.5 and 842.9 MHz. The schematic of the first ring with
the estimated wire loads gave 1156.0, 1091.9 and 1193.0 MHz. The schematic of the present block,
with no wire loads, ran at 2446.1 MHz at tt and 2269.3 MHz at ss (`signoff sim
signoff/yt_osc.toml osc --schematic`), far past the counter, so none of its figures meant much.
A schematic run now adds the wire loads estimated from the drawn metal (`schematic-wire-loads.md`),
and the datasheet compares every row on that schematic and on the extraction.

| Corner | f_high_mhz | vring_high_v | Limit (MHz) |
|---|---|---|---|
| tt | 1159.0 | 1.355 | 980 |
| ss | 1089.2 | 1.392 | 980 |
| ff | 1199.9 | 1.322 | 980 |

At ff the lowest band runs at 646.4 MHz (`f_low_mhz`).

## Extracted loads

The extraction of commit 838513d (capacitance only, third stages of 1.0 over 0.5 um) gives these
totals,
each the sum of a net's capacitance to every other net, against the estimates that were removed
from the schematic.

| Net | Extracted (fF) | Removed estimate (fF) |
|---|---|---|
| n1, n2, n3 | 8.41, 8.34, 8.35 | 4 each |
| vring | 49.7 | 3 |
| early_s1, early_s2, early_s3 (sampler tap first stages) | 2.38, 2.38, 2.37 | 0.3 each |
| early_b, early_c, early_d | 2.25, 2.24, 2.27 | 0.3 each |
| mid_s1, mid_s2, mid_s3 (sampler tap second stages) | 2.38, 2.37, 2.38 | none (new net) |
| sample1, sample2, sample3 (third stages) | 4.22, 4.23, 4.24 | 1 each |
| ph_buf, ph_cnt, dummy | 1.00, 1.00, 2.16 | 3 each |
| refn, refp | 6.33, 6.86 | 3 each |
| clock | 9.04 | 3 |
| hold1, hold2, hold3 | 6.03, 5.40, 5.50 | 1 each |

A ring node's load includes the metal of the devices' own contacts and of the next stage's gate
contacts, which the estimate left out. Because the ring is fed a fixed current, every node that
the ring charges from vring counts, the six first-stage outputs too. osc runs on the schematic at
ss with lumped loads show the trade: 4 fF per ring node and 0.3 fF per first-stage output give
1091.9 MHz, 4 and 2.6 fF give 997.6 MHz, 11 and 0.3 fF give 856.7 MHz, and 11 and 2.6 fF give
792.9 MHz. The extracted block runs about 8% below these runs at the same totals, because part of
its load is coupling between nodes that switch against each other. Holding 980 MHz at ss would
therefore take ring nodes near 4 fF and first-stage outputs under 1 fF as the extraction counts
them. With the taps disconnected and no capacitor over them, the ring stages, their lines and gate
contacts alone extracted to 5.0 fF a node (attempt 3 below). The layout alone could not close
the row, so the ring devices were made shorter and narrower (attempt 6 and `ring-resize.md`).
The table above is from the extraction of that layout.

## Attempts at the row

| Attempt | Ring node (fF) | First-stage output (fF) | ss (MHz) |
|---|---|---|---|
| 1. Node tracks in shielded metal3 between the ring row and a tap row, as in the floorplan estimate | 14.0 to 14.4 | 2.6 | 679.3 (tt 709.9) |
| 2. Node lines in the ring's band, gates crossing in local interconnect, taps in rows above and below fed by metal2 from the band | 12.3 to 12.7 | 2.5 to 2.6 | 703.4 (tt 734.0) |
| 3. Ring stages without guard rings of their own, pitch 3.0 to 2.6 um | 10.7 to 11.4 | 2.5 to 2.7 | 734.0 (tt 765.7, ff 775.9) |
| 4. Each tap fed from the ring stage's far gate contact across the rail | 9.2 | 2.5 to 2.6 | 784.0 |
| 5. Second tap stages fed at their outer gate contact | 9.2 | 2.2 to 2.4 | 793.5 |
| 6. Ring of w=2.7 and 0.81 um at l=0.18, tap second stages of 0.5 and 0.64 um (`ring-resize.md`) | 8.3 to 8.4 | 2.2 to 2.4 | 1094.9 (tt 1164.4, ff 1207.0) |

In attempt 3, extractions of the script with parts left out put 5.0 fF of a node in the ring
stages and their lines, 1.1 fF in the vring capacitor's plate over the band and 5.0 fF in the two
taps and their metal2. Two more changes gave nothing worth keeping. A node-line pitch of 0.9 um in
place of 0.6 um gave 794.5 MHz at ss against 793.5 MHz, because little of the coupling between
nodes is between the lines. Moving the vring capacitor off the band onto the PMOS half and the tap
rows above it gave 744.7 MHz at ss against 734.0 MHz in attempt 3, and it was left over the ring.

## Layout failures met

- Magic's device generators draw the whole guard ring even with gtc or gbc set to 0, so a
  local-interconnect gate bar through the band crossed both rings and shorted vring to vss (LVS).
  The gate now crosses each ring in metal1 and changes to local interconnect in the band.
- The PMOS gate of the always-on pass gate left its guard ring sideways in metal1 and touched the
  ring's side metal, which shorted vddb to vss (LVS). Both gate wires of the pass gate now leave in
  the band, outside the rings.
- When one gate contact is dropped the generator shifts the diffusion off the device's centre, and
  ties and vias drawn at the centre crossed the gate contact (li.3, met1.2). The script now reads
  every contact's position from the generated cell.
- Unused outer gate contacts sat 0.115 um from the rails (met1.2) and were too small alone
  (met1.6). Each device now gets only the gate contacts that are wired.
- L-shaped wires drawn downward lost their end caps and left via pads apart from their wires
  (met2.2, met2.6). The wire procedure now orders the ends.
- Rectangles that merge the wells of a row stopped 15 nm short of the devices' own wells and left
  notches (nwell.2a, hvi.5). Their edges now meet the devices' wells.
- A MIM needs 1.34 um from its capm to unrelated metal3 (capm.11) and no via2 or via3 near it
  (capm.5, capm.8). The node tracks of attempt 1, the hold wire and the plate contacts came too
  close, and the plate contacts now sit 1.34 um or more from capm.
- The 10 um plate needed 0.4 um to other metal3 (met3.3d), and a lone via stack was under the
  metal3 minimum area (met3.6).

## Layout fault

`tests/faults/osc_buffer_tap_far.patch`, the `[[fault]]` of `signoff/yt_osc.toml`, is a slip in a
copy of the layout script: the buffer tap's two stages are placed at the far left of their rows,
beside the supply spines, and the wire from ring node n1 to the tap's gate leaves the ring band on
the right, runs down the right side past the sampler row, along under the hold capacitors above the
flip-flop row, and up the left side to the tap, over 130 um in all. Each leg keeps the spacing
rules, the metal3 leg the 1.34 um from every MIM (capm.11), so the copy passes DRC in Magic's full
rules and the KLayout deck and LVS matches (`signoff run signoff/yt_osc.toml --only drc,lvs,pex`
on the patched copy). Its extraction puts 28.2 fF on n1 against 8.3 fF on n2 and n3 (the sums of
each net's capacitances in the extracted netlist). In the `.ci/run` of commit c067c27 the
fault was caught by `spec:osc_ring_high`, 861.0 MHz at ss and all three corners under 980 MHz (at
most 965.3 MHz), while the block itself keeps its 1089.2 MHz at ss: the slip alone takes the ring
under the row. On commit 838513d it gave 866.4 MHz at ss. When the script's three stage feeds
became one proc, the patch was rewritten to the new lines (the same slip); `signoff run
signoff/yt_osc.toml` on a fresh clone of 45bd7d2 caught it at 861.0 MHz at ss again, and the
patched copy passed DRC and LVS. The first version of the slip,
on the block before the sampler taps' third stages, gave 944.3, 884.2 and 981.1 MHz at tt, ss and
ff and was caught on commit f70340e in the same way.

With the PVT trim the `osc` bench runs the block at the trim that the sequencer chooses, and the
trim makes up for the slow ring. At ss the clean block takes trim 5 and reaches 1115.0 MHz with
vring at 1.406 V at the top code, and the patched copy takes trim 7 and still reaches 985.1 MHz,
with vring at 1.509 V (`signoff sim signoff/yt_osc.toml osc --corner ss` on both, commit 5f12ccc).
`osc_ring_high` no longer sees the slip, so the fault is now judged by the project's own row
`osc_vring_high`, vring at the top code at most 1.45 V: the slip shows as a trim at its end and
vring past the DAC's headroom. In the `.ci/run` of commit 115e581 the patched copy took trim 7, 7
and 5 at tt, ss and ff, reached 1166.5, 985.1 and 1212.5 MHz at the top code, and put vring at
1.520, 1.509 and 1.453 V, so `osc_vring_high` caught it at all three corners; the clean block gave
1.365, 1.406 and 1.327 V.

Two first drafts of the slip failed DRC, and the patch keeps what mended them. A metal3 leg at
y = -17.25 ran 0.4 um under the middle hold capacitor (capm.11 and capm.2b_a), and it now runs at
0.7 um under the clock wire, between it and the flip-flop row, and is drawn after the clock wire
so that it follows the rows when they move. With the tap moved away, the ring stage's
top gate contact kept only its contact metal, under the metal1 minimum area (met1.6); the patch
leaves a metal1 pad there.
