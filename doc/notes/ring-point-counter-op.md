# Ring point with the counter on at ff

The model bench measures the ring's shift with the counter enabled by running its ring point
nearest 920 MHz once more with `YT_COUNT=1`. At ff that point (band 12 fine 512, trim 2, on the
netlists of the CI model bench of commit 115e581) never got past its operating point. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, and ngspice's transient op was still
running after 6 min 25 s of CPU time when it was stopped (/work/runs/model-bench/pieces/ff). The
same point with the counter off converged at once and ran in about 25 s.

## Cause

With the enable high at the operating point, the counter's flip-flops sit in a loop with the
ring's ph_cnt tap, and at ff and -40 C the solver found no consistent state for them. Nothing is
wrong with the circuit, since on the chip the sequencer enables the counter while the ring already
runs.

## Fix

`yt_ring_point` now holds en_count at 0 V for the operating point alone (`.ic v(en_count)=0`). The
transient releases it and the enable buffer drives it high at once, long before the 16 to 26 ns
window that the frequency is read over.

| Run | Corner | Frequency | Shift against the counter off |
|---|---|---|---|
| enable high at the operating point | tt | 934.926090 MHz | +151.9 ppm |
| enable held low for the operating point | tt | 934.925937 MHz | +151.7 ppm |
| enable high at the operating point | ss | 933.403571 MHz | +187.8 ppm |
| enable held low for the operating point | ss | 933.401637 MHz | +185.7 ppm |
| enable held low for the operating point | ff | 897.708170 MHz | +32.3 ppm |
| enable pulsed high 100 ps into the transient | tt | 934.983224 MHz | +213 ppm |
| enable pulsed high 100 ps into the transient | ff | 897.705847 MHz | +29.7 ppm |

The tt rows are against band 15 fine 512 at trim 4 of the model bench at tt (benches of commit
4880527, /work/runs/model-bench/tt). The ss and ff rows are by hand on the netlists of the CI model
bench of 115e581, against band 18 fine 512 at trim 5 (933.228307 MHz) and band 12 fine 512 at trim 2
(897.679203 MHz) (/work/runs/model-bench/pieces and countfix). The held enable gives the figure of
the old deck within 0.2 ppm at tt and 2.1 ppm at ss, and took 35 s at ff. A pulsed enable also
converges but starts the counter from another state, which moved the tt shift by 61 ppm, so the
shift over one 10 ns window depends on where the counter is in its count by a few tens of ppm.
