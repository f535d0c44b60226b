# Ring points and their vring start

Every ring point (`yt_ring_point` in `benches/lib.sh`) is a 26 ns transient of the whole IP at a
static code, measured from 16 to 26 ns, and starts vring at `yt_vring_estimate`. That estimate was
1.22 V + 6.8 mV a band, the tuning curve of the first ring. The extracted ring of
`ring-resize.md` sits about 70 mV lower (1.256 V at band 16, fine 318 at tt), and from that start
the ring had not settled by 16 ns.

| Run (band 16, fine 318, tt, extracted block with third tap stages) | vring start | 16 to 26 ns | 30 to 60 ns |
|---|---|---|---|
| ring point deck of the loop bench, run to 60 ns | 1.329 V | 919.98 MHz | 918.49 MHz |

The loop bench at tt on commit 838513d fitted its ring table to such points, so its model stood
about 1.6 MHz above the transistors at the same code: the tracking runs ran at 918.5 MHz where the
code search aimed at 920 MHz, and the ratio-step run began 1.6 MHz under the model and missed
`model_agreement` (22.9 % against 20 %), though both loops ended within 0.3 MHz of each other.
At band 15, fine 586, a start 3 mV from the operating point gave 913.70 MHz from 16 to 26 ns and
913.60 MHz from 30 to 75 ns.

The estimate is now 1.16 V + 6.8 mV a band, within 21 mV of the extracted ring at the bands that
hold 920 MHz at tt, ss and ff. In the `.ci/run` of commit c067c27 the tracking runs ran at 919.8,
920.6 and 919.7 MHz (tt, ss, ff), and `model_agreement` was 2.5, 8.9 and 12.7 %.
