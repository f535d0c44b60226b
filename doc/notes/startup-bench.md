# Start-up of bias and DAC

`benches/startup.sh` starts the bias and the DAC on transistors from discharged nodes and prints
how long vbp and the ring current take to settle, for the model and for the sequencer's counted
delays. Another bench's script can call it from its own run folder.

## Bench

The deck (`benches/startup_fixture.spice`) ramps vdda and vddd from 0 to the corner's supply in
2 us through 1 ohm each, and starts every node at 0 V. The sequencer's enables follow with 200 ps
edges through 200 ohm: en_bias 1 us after the ramp ends (3 us), and en_dac 5 us later (8 us). The
codes are those preset for the band search, band 0 and fine code 512. vring carries the MIM
decoupling capacitor of `yt_osc` (w=10 l=10) and a behavioural ring load I = a (vring - vt)^b,
fitted to four ring transients (bands 0, 10, 20 and 31 at fine code 512, whole IP on the
schematic, scratch runs with `yt_ring_point`) at each corner:

| Corner | a (A) | vt (V) | b | Worst point of the fit |
|---|---|---|---|---|
| tt | 3.16e-4 | 0.95 | 1.48 | 139 uA against 139.4 uA at band 31 |
| ss | 2.30e-4 | 0.80 | 1.72 | 104 uA against 103.9 uA at band 20 |
| ff | 4.26e-4 | 1.05 | 1.465 | 151 uA against 151.1 uA at band 31 |

The settled values come from an operating point of the same deck with every supply and enable at
its final level. vbp and the ring current each settle against their own value at the end of the
60 us transient, which must agree with the operating point within 1 %. A bias whose operating
point leaves vbp within 0.5 V of vdda carries no current and fails, as does a node still outside
0.2 % at the end; the figure then reads `failed` and the script exits with 1. With the bias's
start-up path (Xsup and Xkick) taken out, a scratch run at tt found the operating point at
vbp = 0.7216 V while the transient held vbp at 1.80 V and the ring current at 0, and the bench
printed `startup_bias_us = failed` and `startup_dac_us = failed` and exited with 1.

## Results

| Corner | startup_bias_us (from en_bias) | startup_dac_us (from en_dac) | startup_total_us | vbp (V) | Ring current (uA) | End against operating point |
|---|---|---|---|---|---|---|
| tt | 9.39 | 7.94 | 12.94 | 0.7216 | 55.43 | vbp -0.014 %, current -0.24 % |
| ss | 10.18 | 7.32 | 12.32 | 0.7129 | 54.01 | vbp -0.012 %, current -0.12 % |
| ff | 8.06 | 8.68 | 13.68 | 0.7187 | 55.27 | vbp +0.012 %, current -0.26 % |

Each row is one run of `benches/startup.sh` at its corner on the schematic (scratch runs outside
signoff with the kit's corner models), 16 to 21 s of wall time each on a machine loaded with about
12 runnable processes on 8 cores. The bias settles before the DAC is enabled at every corner, so
startup_total_us is the DAC's settling plus the 5 us delay.

At the end of the run the ring current is 0.12 to 0.26 % below the operating point. At tt it
approaches 55.30 uA with a time constant near 7.5 us and then holds there, 0.24 % under the
operating point, so some node of the DAC keeps, for much longer than the run, a state that the
operating point does not have. The coarse cells whose switches are off have source nodes that
only leakage charges, which is the likely place; it has not been traced. The loop tracks a drift
of that size, and the band search sees the end value.
