# Single-stage taps split the sextants

## What went wrong

The first oscillator had one inverter on vddb for each tap. The ring swings from 0 to vring
(about 1.38 V at 920 MHz) while the tap switches near half of vddb, so each tap fired late on one
edge and early on the other. In a 10-cycle transient of `yt_osc` with an ideal ring current at tt
the six sextants alternated between 100 and 260 ps against 181 ps nominal. After resizing they
were still 285/71 ps at ss and 130/225 ps at ff. The same taps passed the sampler's load switching
back to the ring node: the LO edges moved by 10 to 12 ps at every reference edge, a reference
spur near -26 dBc estimated from the 40 MHz part of the edge times.

## Fix

Each tap is two inverters. The first runs from vring, so its threshold sits at the middle of the
ring swing at every corner, and the second, on vddb, restores the level and isolates the ring from
the sampler. The second stage has a high-Vt PMOS, which holds its crowbar current under 10 uA
while the first stage sits at vring. With the same transient the sextants are 182/179 ps at tt,
170/190 ps at ss and 203/156 ps at ff, and the LO edges move by 0.6 to 2.2 ps at a reference edge
(about -47 dBc by the same estimate, tt). The first stages draw about 10 uA from vring, so the ring
inverters were narrowed from 4/2 um to 3.5/1.75 um to keep 920 MHz near 90 uA.

These figures come from scratch decks of `yt_osc` and `yt_buffer` with an ideal ring current,
which were not kept. The closed-loop figure is `ref_spur` of the `loop` bench.
