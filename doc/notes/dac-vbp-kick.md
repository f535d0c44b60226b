# DAC switching kicked the shared bias

## What went wrong

In the first DAC every cell had its PMOS switch on top, between the supply and the source of its
current device. When a cell switched, the source node of its current device swung by several
hundred millivolts, and the device's gate capacitance (a thermometer unit has 216 um2 of gate,
about 1.8 pF) coupled that swing into vbp. vbp is shared by every cell, carries about 80 pF of DAC
gate, and is held only by the bias's reference diode (about 7 kOhm), so it recovers with a time
constant near 0.5 us. Because every cell follows vbp, 0.1 mV on vbp moves the whole DAC by about
0.15 uA, about 1.3 MHz of ring frequency.

It showed in three runs at tt on the schematic:

- A whole-IP transient whose codes stepped from zero to band 11, fine 478 at the start moved vbp
  from 0.7216 to 0.7743 V, and the ring ran at 489 MHz instead of 920 MHz for hundreds of
  nanoseconds.
- In the `cycles` bench, a first correction of +3 LSB slowed the ring by about 50 MHz within three
  reference cycles, and the sampled advance could no longer follow it.
- In the settling run, the first tracking update (a few LSB) dropped the ring from 913 to 852 MHz.

## Fix

The fine bank (31 thermometer units and 5 binary cells) now steers its current. Each fine current
device conducts all the time, and two minimum PMOS switches at its drain send the current either to
vring or to a dump node. A small two-stage amplifier holds the dump node within -9 to +3 mV of
vring, so a cell's operating point, and with it the charge on vbp and on the stack's middle node,
does not change when it switches. A dump straight to ground was tried first: it kicked vdda-vbp by
42 uV at the 511 to 512 carry at tt, and the current took 1.09 us to come within 5 nA.

With the amplifier, a 511 to 512 step at tt moves vdda-vbp by at most 11.7 uV and the DAC current
is within 5 nA (1 LSB) of its final value 11 ns after the step (23.5 uV and 19 ns at ss). The coarse
bank keeps its top switches, because the coarse code only changes during the band search: an
11 to 12 step kicks vbp by 1.6 mV and settles in 1.6 us at tt, which the search must allow for.
The fine-bank figures come from scratch decks of the DAC with the bias, vring held at 1.38 V,
which were not kept. In the closed loop the `cycles` bench now counts 138 sextants in every
reference cycle after the first correction, and the settling run of the `loop` bench locks.

The fix costs 116 more transistors (338 in all) and about 17 uW at mid-code. On a falling control
the two switch drives cross near the switches' threshold, so the cell's drain is held only weakly
for a few hundred picoseconds; a cross-coupled drive would fix that at about ten devices a cell.

The current cells now take their gate from vbpf behind a 315 kOhm filter (`dac-flicker-noise.md`).
Every coarse step closes the filter's bypass for one timer period, so the coarse kick still goes
to the bias and settles as above (0.6 nA left 2 us after an 11 to 12 step at tt, scratch
transient), and the bypass's opening afterwards leaves at most 34 nA, which decays with 13 us.
