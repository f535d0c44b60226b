# Counter ripple window

The two Gray-coded low bits of `yt_counter` come from a synchronous TSPC Johnson pair, and the three
upper bits ripple from it. A sample taken while the upper bits are still settling after the Gray
transition that clocks them reads a wrong count. The logic places the counter against the sampled
sextant with two parameters of `yt_count_check`: `COUNT_EDGE`, the sextant on whose entry the
sampled count steps, and `RIPPLE_WINDOW`, the number of sextants from that edge in which a sample
whose low bits read 00 is rejected. `EDGE_GUARD` (1) drops the sextants just before and at the edge.

## Counter bench

`benches/counter.sh` runs the whole IP on transistors with the counter enabled and the ring at the
codes for 920 MHz, found as the cycles bench finds them, so the counter is clocked by the ring
through its own tap and retimed on ref by its own buffer. The plain deck `benches/counter.cir` sets
ref to 4 1/15 ring periods (about 4.42 ns), so from one ref edge to the next the sampled position
steps 0.4 sextant through the counter's four-cycle pattern of 24 sextants, and 64 edges from 20 ns
cover all of it in one run of about 300 ns. Ref keeps the fixture's source (50 ohm and a
`sky130_fd_sc_hd__clkbuf_2`) and its 150 ps edges, and only its period changes, so every sample sees
the same delays as at 40 MHz. The state and count flip-flops settle within about 1 ns, well inside
the period.

The `cycles` tool (`--count`) unwraps the sampled sextants with the ring's own count and compares
each count with the position, as described in `tools/README.md`. It prints `count_edge` (the sextant
in which the low bits step), `stale_samples` and `ripple_last` (the largest distance from that edge,
in sextants, of a sample whose low bits read 00 while its upper bits are stale), and
`count_misreads`, which must be 0.

| Corner | Ring | count_edge | Edge split | Stale samples | ripple_last | count_misreads | count_errors |
|---|---|---|---|---|---|---|---|
| tt | 919.99 MHz, band 11, fine 601 | 2 | yes | 3 | 1 | 0 | 0 |
| ss | 920.02 MHz, band 13, fine 259 | 2 | yes | 2 | 1 | 0 | 0 |
| ff | 920.06 MHz, band 11, fine 365 | 2 | yes | 2 | 0 | 0 | 0 |

These figures come from `benches/counter.sh` run at each corner on the schematic of commit a2294b8
(ff: commit 73967b6, which changes only the tool's in-flight rule), with the kit's combined models
and signoff's corner headers, outside `signoff sim` because the configuration has no counter bench
yet. One run takes about 18 minutes on a shared machine (about 9 of them in the code search).

The count_errors column is the sampled state check of the same run with the in-flight rule of commit
73967b6, rerun on the saved waveforms at tt and ss. With the rule of commit a2294b8 the ss run gave
14, from samples whose hold node was left mid-swing (see `sampler-aperture.md`); 44 of the 64 ss
samples count as in flight under the new rule, against 16 of 64 at tt and 26 of 64 at ff.

## Values for the logic

At every corner the low bits step inside sextant 2: samples there read both the old and the new
count, and every other sextant reads one side only. With `COUNT_EDGE` = 2 and `EDGE_GUARD` = 1 the
check drops sextants 1 and 2, which holds that edge at every corner. Stale upper bits were seen no
further than sextant 3 (distance 1) at tt and ss and only in sextant 2 at ff, so a window of 2
rejects them all, and a window of 3 keeps a sextant of margin for the 0.4 sextant steps of the run
and for a sampler edge in flight.

| Parameter | Measured need | Value in the logic |
|---|---|---|
| `COUNT_EDGE` | 2 at tt, ss and ff | 2 |
| `RIPPLE_WINDOW` | 2 (tt, ss), 1 (ff) | 3 |
| `EDGE_GUARD` | 1 | 1 |

For a while the logic held `COUNT_EDGE` = 1 and `RIPPLE_WINDOW` = 4, set from the scratch-deck
delays of 0.8 to 1.2 sextants (`count-edge-delay.md`), and the logic bench fed the model those same
delays, so the two agreed with each other and not with this bench. The logic bench with the
counter placed as measured here (the Gray bits 2.1, 2.5 and 2.9 sextants after entry into sextant
0, the upper bits 3.5, 4.0 and 4.5) gave 1, 12 and 21 failures of 61 cases with the old values,
most of them cold starts and phase cases at 21.5 that never passed the integer check, and none with
the values above (`yt_logic_bench` on `tests/cases/logic/cases.txt`, aperture 134 ps, delay
97.8 ps, start-up 2 us). The logic bench now runs at the late end (2.9 and 4.5) and the model bench
at the middle (2.5 and 4.0) at every corner.

A first 10-cycle transient at ss with a 917 MHz ring clock had one sample 351 ps after the clocking
edge with the low bits at 00 and stale upper bits, so two count differences read 19 and 27 instead
of 23. The earlier window figures of 1.2 to 3.9 sextants at ss came from scratch decks of
`yt_counter` alone, driven through a kit inverter and measured from the Gray transition in time
rather than in the sampled sextants, and were not kept. They are replaced by the runs above.

With en high and the ring stopped, the dynamic nodes drift to mid-rail within about 2 us at ss and
the block draws 14 to 21 uA. The first logic raised count_en at the start of the Start state, before
ring_en, so the sequencer now raises both together.

## On the drawn block

The figures above are the schematic's. Rerun on the drawn `yt_osc` (`make counter`, working tree of
commit 3cfd8f0), the counter bench puts the step at 4.36, 4.64 and 4.40 sextants and the last stale
read at 6.10, 7.16 and 4.40 (no stale read) at tt, ss and ff, with no count error or misread. The
short counter timing run that the model and loop benches make at every corner in CI gave 4.61,
4.91 and 4.42, and 6.08, 6.90 and 4.77, in the `.ci/run` of 28e71b6. The step moved by two to
three sextants from the schematic, and the logic now holds `COUNT_EDGE` at 5
(`counter-edge-drawn-block.md`).
