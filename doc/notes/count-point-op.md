# Counter-on ring point at ff

The loop bench measures the ring's shift with the counter on at the found code (`yt_ring_shift_ppm
BAND FINE YT_COUNT=1`). On the header and netlist of the `.ci/run` of 115e581 the pair ran at tt
(band 14, fine 530) and ss (band 17, fine 494) and gave +148 and +243 ppm. At ff (band 13, fine 640)
the counter-on point's operating point failed dynamic gmin, true gmin and source stepping, and
ngspice fell back to a transient operating point that had not finished after 26 minutes, when the
run was stopped. With the counter off, the same deck reaches its operating point by dynamic gmin
stepping.

The counter is the only part that differs, and its enabled TSPC stages are the likely cause. We did
not isolate the stage that blocks convergence.

A copy of the deck whose counter enable is a PWL from 0 V to the supply between 0.5 and 0.6 ns
reached its operating point by dynamic gmin stepping, ran in about 2.5 minutes and gave 920.084 MHz
against 920.015 MHz with the counter off, +75 ppm. The counter sits after its own tap, so the ring's
load does not change with the enable, and 15 ns of counting pass before the 16 to 26 ns window.
`yt_ring_point` now enables the counter this way for YT_COUNT=1 (`count_late` in
`benches/codes.spice`, the fifth argument of `yt_levels`), so that its operating point is solved
with the counter off as every other ring point is. Other decks that enable the counter keep a static
enable. Through the changed `yt_ring_shift_ppm` the shift is +75.4 ppm at ff and +147.8 ppm at tt,
where the counter enabled from the start gave +148.1 ppm.

## Other ways tried

Holding en_count at 0 V for the operating point alone (`.ic v(en_count)=0`) also converged, in
35 s at ff, and gave the shift of the static enable within 0.2 ppm at tt and 2.1 ppm at ss. A PWL
enable is kept because it sets no initial condition against the enable buffer's own output. The
shift read over one 10 ns window depends on where the counter stands in its count by a few tens
of ppm: an enable pulsed high 100 ps into the transient moved the tt shift by 61 ppm, and the held
enable gave +32 ppm at ff against the +75 ppm above (ring points by hand on the netlists of the
model bench in the `.ci/run` of 115e581, with the held enable of commit 7f75347).

| Run | Corner | Shift against the counter off |
|---|---|---|
| enable high at the operating point | tt | +151.9 ppm |
| enable held low for the operating point | tt | +151.7 ppm |
| enable high at the operating point | ss | +187.8 ppm |
| enable held low for the operating point | ss | +185.7 ppm |
| enable held low for the operating point | ff | +32.3 ppm |
| enable pulsed high 100 ps into the transient | tt | +213 ppm |
