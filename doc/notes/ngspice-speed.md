# ngspice speed and the run split

The `loop` bench times its own tracking-cycles transient, 0.4 us of the whole IP on transistors
with the kit's logic buffers in front of the DAC, and prints the wall seconds per simulated
microsecond with the estimate for a whole-transistor settling run. The first run at tt, one ngspice thread, with other benches sharing the machine, gave

| Figure | Value |
|---|---|
| `ngspice_s_per_us` | 745 s per simulated us |
| whole-transistor settling run of 30 us | about 373 minutes |
| settling run with the behavioural ring, 30 us | about 6.5 minutes |

so the whole loop on transistors is more than ten times the 30 minutes a corner that the
specification allows, and the bench uses the split: the settling run with the ring and counter
behavioural and fitted to ring measurements made in the same bench run, and twelve reference
cycles of the whole IP on transistors for spur and power. The `cycles` bench gives the count and
the sign on transistors. The lock flag rose 13.1 us into the settling run at tt, so 30 us leaves it
held for more than the 3 us that the row asks for.

The transient solver matters. A 30 ns ring transient of the whole IP (2024 time points, 3.8
Newton iterations a point, 21 of its 31 seconds in device evaluation) took 32.6 s with ngspice's
default sparse solver and 18.3 s with KLU, at the same result to 0.2 kHz, so every transient deck
sets `.options klu`. KLU is not used for `.noise`.
