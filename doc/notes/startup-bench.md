# Start-up of bias and DAC

`benches/startup.sh` starts the bias and the DAC on transistors from discharged nodes and prints
how long vbp and the ring current take to settle, for the model and for the sequencer's counted
delays. Another bench's script can call it from its own run folder.

## Bench

The deck (`benches/startup_fixture.spice`) ramps vdda and vddd from 0 to the corner's supply in
2 us through 1 ohm each, and starts every node at 0 V. The sequencer's enables follow with 200 ps
edges through 200 ohm: en_bias 1 us after the ramp ends (3 us), and en_dac 5 us later (8 us). The
codes are those preset for the band search, band 0 and fine code 512, at trim 4. vring carries the
MIM decoupling capacitor that `yt_vring_decap` finds in `yt_osc` of the netlist (w=10 l=10) and a
behavioural ring load I = a (vring - vt)^b. The script takes that load as its argument and fails
without one. The model bench fits it with `yt_ring_load_fit` to the vring and DAC current of its
own ring points, the six spread over the bands and band 15 at mid-scale at the other trims. Fitted
to the ring points of the CI model bench of commit 115e581, the loads are:

| Corner | a (A) | vt (V) | b | Points | rms error |
|---|---|---|---|---|---|
| tt | 3.4072e-4 | 0.823 | 1.4876 | 12 | 0.11 % |
| ss | 2.59949e-4 | 0.757 | 1.5492 | 13 | 0.12 % |
| ff | 4.71137e-4 | 0.902 | 1.4536 | 9 | 0.083 % |

Before, the script held one load for each corner, fitted by hand to four ring transients of an
earlier ring. At tt it drew 55 uA at 1.25 V where the present ring draws about 100 uA.

The settled values come from an operating point of the same deck with every supply and enable at
its final level. vbp and the ring current each settle against their own value at the end of the
60 us transient, which must agree with the operating point within 1 %. A bias whose operating
point leaves vbp within 0.5 V of vdda carries no current and fails, as does a node still outside
0.2 % at the end; the figure then reads `failed` and the script exits with 1. With the bias's
start-up path (Xsup and Xkick) taken out, a scratch run at tt found the operating point at
vbp = 0.7216 V while the transient held vbp at 1.80 V and the ring current at 0, and the bench
printed `startup_bias_us = failed` and `startup_dac_us = failed` and exited with 1.

## Code levels

Before commit 3626481 the deck drove every code bit from a B source written as
`V = v(vddd) * {floor(pvt / 1) - 2 * floor(pvt / 2)}`. ngspice drops those braces without grouping
what they held, so the product bound first: pvt0 sat at 3.2 V at trim 4, coarse0 at 13 V at band
15, lsb0 at 409.6 V at fine code 512, and every thermometer bit up to therm28 at 1.0 V. At tt the
operating point at band 15 fine 512 then gave 139.1 uA at trims 4 to 7 and 94.9 uA at trims 2 and 3,
against 100.3 uA and 84.6 uA from the DAC sweep deck, and band 0 fine 512 gave 95.9 uA where the
band-end sweep puts band 0 between 65.2 and 70.8 uA (scratch operating points by hand on the tt
netlist of the model bench of the `.ci/run` of 115e581). Every start-up figure before that commit
came from those levels. Each level now keeps its own parentheses, and the operating point at band 0
fine 512 gives 67.95 uA with vbp at 0.7194 V, as the sweep deck's 0.7194 V.

## Results

| Corner | startup_bias_us (from en_bias) | startup_dac_us (from en_dac) | startup_total_us | vbp (V) | Ring current (uA) | End against operating point |
|---|---|---|---|---|---|---|
| tt | 7.03 | 6.29 | 11.29 | 0.7194 | 67.95 | vbp +0.008 %, current +0.17 % |
| ss | 7.73 | 4.94 | 9.94 | 0.7192 | 59.25 | vbp -0.007 %, current +0.13 % |
| ff | 6.53 | 6.90 | 11.90 | 0.7071 | 79.67 | vbp +0.006 %, current +0.08 % |

Each row is one run of `benches/startup.sh` of commit f93f074 by hand at its corner, on the header
and netlist of the CI model bench of commit 115e581 and with the load fitted above. With the old
code levels and the old loads the same CI run gave 14.10, 10.12 and 15.59 us of startup_total_us at
tt, ss and ff. The bias settles before the DAC is enabled at every corner, so startup_total_us is
the DAC's settling plus the 5 us delay.

With the bias's start-up device Xkick left out (`tests/faults/bias_startup_missing.patch`), the
run at tt on the same netlist without Xkick held vbp at 1.798 V and the ring current at 0 while the
operating point gave 0.7194 V and 67.95 uA, and both figures read `failed`
(`benches/startup.sh` of commit f93f074 by hand on that netlist with Xkick removed).
