# Sampler aperture and the count check

Each sampler is a transmission gate that tracks its tap while ref is low and holds from the rising
edge of ref. It turns off over a window, the aperture, from the first of its two gates leaving its
rail (refn 90 % falling or refp 10 % rising) to the last one reaching the other rail (refn 10 %
falling or refp 90 % rising). A tap edge inside the aperture is caught mid-swing and may resolve
either way, which the detector treats as a quantisation step.

## Gate drive

The first cut made refp from refn by one more inverter, so the PMOS turned off 57 ps after the NMOS
and the aperture was 134 ps at tt, 74 % of a 181 ps sextant. The gates are now driven from matched
complementary paths. One inverter on ref (refb) keeps the load on the ref pin small and sharpens its
edge. From refb, refp goes through an always-on pass gate and an inverter, and refn through two
inverters, so both paths have the same depth. Only the hold edge is sized for speed (refn falling
through a wide NMOS, refp rising through a wide PMOS), and the pass gate's delay is matched by the
width of the PMOS in the first inverter of the refn path. The retiming delay now starts from refb,
which both paths share, so its load skews neither gate.

The designs were compared in a scratch transient of `yt_osc` and `yt_counter` with vring held at
1.376 V (tt), 1.45 V (ss) and 1.30 V (ff) and ref fed from the bench's source (50 ohm and a
`sky130_fd_sc_hd__clkbuf_2` on vddd), each sampler loaded by its MIM capacitor and flip-flop, with
the kit's combined models at tt (1.8 V, 27 C), ss (1.71 V, 85 C, resistors and capacitors high) and
ff (1.89 V, -40 C, low). The scratch decks were not kept. Figures are for the first ref edge.

| Attempt | Drive | Aperture tt | ss | ff | Skew at mid-rail, tt |
|---|---|---|---|---|---|
| First cut | refp = inverted refn | 133.0 ps | | | refp 57.7 ps late |
| v1 | two inverters against inverter and pass gate, both on ref, 1x sizes | 75.8 ps | | | refp 26.0 ps late |
| v2 | v1 with every device doubled | 70.0 ps | | | refp 26.3 ps late |
| v3 | v1 with the hold-edge devices widened | 55.0 ps | | | refp 20.2 ps late |
| v4 | v3 widened further | 47.3 ps | | | refp 13.7 ps late |
| v5 | v4 with a wider refn driver and pass gate | 52.7 ps | | | refp 21.8 ps late |
| v6 | v4 with cross-coupled inverters between refp and refn | 50.2 ps | | | refp 8.4 ps late |
| v7 | v4 with wider first stages | 56.1 ps | | | refp 23.1 ps late |
| c1 | common input inverter, pass gate and inverter against two inverters, 1x sizes | 64.4 ps | | | refp 29.6 ps early |
| c2 | c1 with the hold-edge devices widened | 31.5 ps | | | refp 3.1 ps early |
| c3 | c2 widened further | 27.7 ps | 35.2 ps | 21.8 ps | refp 4.5 ps early |
| c4 | c3 with a wider pass gate and refp driver | | 33.3 ps | | refp 3.8 ps early at ss |
| c5 | c4 with a wider input NMOS and pass gate | | 34.2 ps | | refp 8.7 ps early at ss |
| c6 (chosen) | c5 with a faster refn path | 23.5 ps | 29.7 ps | 18.3 ps | refp 2.7 ps early |

With both paths on ref, the input inverters loaded the clock buffer so heavily that the ref edge
took 155 ps (10 to 90 %), and the two paths' different switching thresholds turned that slow edge
into skew. Cross-coupled inverters pulled the crossings together but slowed both edges. The common
input inverter fixed both, and the skew then stays between 2.4 and 2.7 ps at every corner, so the
aperture is set by the edge rate alone. The chosen design's aperture is 13 % of a sextant at tt,
16.4 % at ss and 10.1 % at ff.

The retiming clock rises 324 ps (tt), 427 ps (ss) and 247 ps (ff) after the aperture ends, so the
hold capacitors are isolated before the flip-flops clock at every corner. Kickback into the ring
stays small because the tap isolates the ring node: at tt the first rising edge of ring node n1
about 2 ns after the ref edge moved by 21 fs with the first cut and 23 fs with the new drive,
against a run with ref held low.

## Count check in the cycles bench

The `cycles` bench compares each sampled state advance with the number of tap edges between two
sampling instants. The first version took the sampling instant as refn crossing half the supply and
reported one to four count errors in nine intervals at tt, although the ring ran steadily at 138
sextants per reference cycle. Every error sat next to a tap edge within about 100 ps of that
instant. Besides the aperture, the hold node follows the tap with a lag of 60 to 100 ps while the
gate is on, set by the gate's resistance and the hold capacitor, so a tap edge just before the
instant may not have reached it.

The bench gives the tool the aperture of every sample and the hold nodes, from which the tool
measures each sampler's tracking lag. A bit whose tap has no edge in the aperture, as the hold node
sees it, must equal the tap. Only a bit whose tap edge is in flight may go either way, and an
interval may then differ from the ring's count by one sextant for each such end. A swapped pair of
samplers still fails, because its bits disagree with taps that are not moving, and a hold node that
does not follow its own tap at all marks its sampler as untracked, so every sample counts as wrong.
The first version of the lag measurement stopped with an error in that case, which the planted swap
of two samplers turned into a crash instead of a count error (`signoff run` of commit 6e15106).
Rerun on that fault's waveforms, the tool reported 9 count errors at tt, and 0 on the clean
waveforms at tt, ss and ff.

With the ring preset at 920 MHz the cycles run at tt met the ring at one phase: 919.963 MHz, all
samples in 2 sextants, 9 of 10 samples in flight through the first cut's 135 ps aperture (bench
`cycles` at tt with the first-cut drive, rerun through the new tool). The bench now presets the ring
3.75 MHz above 23 times the reference, so the sampled phase slides by about 0.56 sextant a cycle and
the ten samples meet every sextant. The target stays 2 MHz above the ring, so the first correction
must still move the code up. The bench prints `aperture_ps` (the widest aperture of the ten
samples), `in_flight_samples` and `sextants_sampled`.

| Corner | Ring preset | Aperture | In-flight samples | Sextants sampled | Tracking lag | count_errors | correction_sign |
|---|---|---|---|---|---|---|---|
| tt | 923.73 MHz, band 11, fine 695 | 25.3 ps | 2 of 10 | 6 | 58.6 ps | 0 | 1 (+23 LSB at instant 3) |
| ss | 923.77 MHz, band 13, fine 365 | 32.0 ps | 1 of 10 | 6 | 97.2 ps | 2 | 1 (+23 LSB at instant 3) |
| ff | 923.77 MHz, band 11, fine 452 | 19.5 ps | 1 of 10 | 6 | 36.6 ps | 2 | 1 (+23 LSB at instant 3) |

These figures come from bench `cycles` (`signoff sim`, schematic, commit 9972819) at each corner.
A planted fault that swapped the first two samplers' taps, applied to a copy of the same commit,
gave 9 count errors at tt (10 wrong samples, one sampler untracked). It was later replaced in the
configuration by a fault aimed at the dac bench, because its three reruns of this bench came after
every other bench and held CI's wall time by about 16 minutes.

## Hold node caught mid-swing at ss and ff

At ss and ff the runs above counted one sample each as wrong, and so its two intervals as count
errors. At ss it was sample 2. The tap C edge crossed half the supply 200.15 ns into the run and its
hold node 200.25 ns, 26 ps before the aperture began (200.28 ns), so the tool took the bit as
settled low. The hold node was in fact still falling and was left at 0.54 V when the gate turned
off, and the flip-flop (`sky130_fd_sc_hd__dfxtp_1` at 1.71 V and 85 C) read it as high. The taps'
edges are slow at ss (about 200 ps from 90 % to 10 % on that edge), and a held level that far from
either rail is a sample caught in flight, which may resolve either way. The tool now also counts a
bit as in flight when its hold node lies between 30 % and 70 % of the swing at the aperture end.
Rerun on the saved waveforms with that rule (tool of commit 73967b6), the runs above give
count_errors 0 with 4 samples in flight at tt, 0 with 7 in flight at ss and 0 with 5 in flight at
ff, and the planted fault still gives 9 count errors at tt (10 wrong samples).

| Corner | Run | Aperture | In-flight samples | count_errors | correction_sign |
|---|---|---|---|---|---|
| ss | bench `cycles`, `signoff sim`, commit 73967b6 | 32.0 ps | 7 of 10 | 0 | 1 (+23 LSB at instant 3) |

Seven of ten samples in flight at ss is a weakness of the sampler, not of the count. The hold
node approaches the tap's level slowly through the 0.42 um transmission gate, and the tap's own edge
is slow, so the held level often lies between 0.5 and 1.35 V. A wider PMOS in the transmission gate,
or a faster tap stage, would settle the hold node within the aperture and is the next attempt. It
costs more kickback and tap load, which the spur rows must then show.
