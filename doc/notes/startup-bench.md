# Start-up of bias and DAC

`benches/startup.sh` starts the bias and the DAC on transistors from discharged nodes, prints how
long vbp and the ring current take to settle and how far the current strays after SETTLE_CYCLES,
and writes the measured current for the model. The model bench runs it at trim 4.

## Bench

The deck (`benches/startup_fixture.spice`) ramps vdda and vddd from 0 to the corner's supply
through 1 ohm each, in 1 us in one run and in 100 us in a second, and starts every node at 0 V.
The sequencer's enables follow with 200 ps edges through 200 ohm: en_bias 1 us after the ramp ends,
and en_dac BIAS_CYCLES (5 us) later. 200 us after en_bias a CONTROL write drops both enables for
5 us and raises them again in the same order, and the run goes on 100 us after the second en_dac:
312 and 411 us in all. The delays come from the parameters in `rtl/yt_logic.sv`. The code is band
14, fine code 547, where three of the divider's shares go to vring. vbp and vring carry the wire
loads of `yt_analog` (4 fF each), and vring the MIM decoupling capacitor that `yt_vring_decap` finds
in `yt_osc` of the netlist (w=10 l=10), and a behavioural ring load I = a (vring - vt)^b. The script
takes that load as its argument and fails without one. The model bench fits it with
`yt_ring_load_fit` to the vring and DAC current of its own ring points, the six spread over the
bands and band 15 at mid-scale at the other trims. The transients integrate with Gear: with the
trapezoidal rule the 50 ns steps rang from sample to sample after the re-enable at ff.

The settled values come from an operating point of the same deck with every supply and enable at
its final level. Each of the four starts (two ramps, first start and start after the CONTROL write)
is judged in its own window, from its en_bias (vbp) or en_dac (ring current) to the next drop or
the end: the settling time is the last entry into 0.2 % of the operating point, and
`startup_error_pct` the largest error of the ring current from SETTLE_CYCLES after en_dac to the
window's end, the figure of the row `startup_current` (at most 0.2 %). `startup_bias_us`,
`startup_dac_us` and `startup_total_us` are the longest over the four starts, and read `failed`
when any start is outside 0.2 % at its window's end; the script then exits with 1 after printing
every figure. A bias whose operating point leaves vbp within 0.5 V of vdda carries no current and
fails at once. The ring current of the start with the largest error, as a share of the operating
point against time from its en_bias, goes to `startup_wave.txt`, which the model takes in place of
a delay and a time constant (`dac-divider-bias-start.md`).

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

| Corner | startup_bias_us | startup_dac_us | startup_total_us | startup_error_pct | vbp (V) | Ring current (uA) |
|---|---|---|---|---|---|---|
| tt | 7.14 | 3.25 | 8.25 | 0.066 | 0.7194 | 98.30 |
| ss | 7.86 | 4.38 | 9.38 | 0.082 | 0.7194 | 85.37 |
| ff | 6.62 | 2.48 | 7.48 | 0.038 | 0.7072 | 115.24 |

Each row is the start-up run of the model bench at commit d59a6f7
(`signoff sim signoff/yamtick.toml model --corner tt,ss,ff`, schematic bias and DAC, extracted
`yt_osc` for the ring points). The bias settles before the DAC is enabled at every corner.

With the bias's start-up device Xkick left out (`tests/faults/bias_startup_missing.patch`), the
run at tt on the same netlist without Xkick held vbp at 1.798 V and the ring current at 0 while the
operating point gave 0.7194 V and 67.95 uA, and both figures read `failed`
(`benches/startup.sh` of commit f93f074 by hand on that netlist with Xkick removed).
