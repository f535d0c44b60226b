# Supply step and the lock flag

A 5 % step on vdda loses the lock at tt. The loop model's `supply` command steps vdda and then
vddb by 90 mV in 1 µs, holds 100 µs and returns, starting in Track at the worst-placed code for
920 MHz (ratio 5888). We ran it on the band table of the CI model bench at tt (commit 115e581),
with the ring's supply sensitivities from the ring points of the whole IP at band 15 fine 512
(+12774 ppm for vdda +90 mV, so 141.9 ppm/mV, and about -1460 ppm for vddb +90 mV, so
-16.2 ppm/mV) and seeds 21 and 22. The runs are `yt_model supply` of commit a70bf48, by hand from
a script that was not kept.

| Run | Start code | Lock | Slip (cycles) | Worst 50 µs window (kHz) |
|---|---|---|---|---|
| vdda +90 mV | band 15 fine 139 | lost 1.25 µs into the step, two search restarts | -875 | 20400 |
| vddb +90 mV | band 15 fine 139 | held in Track | -2.2 | 56 |
| vdda -90 mV | band 15 fine 139 | lock flag down, no search restart | -20.1 | 413 |
| vddb -90 mV | band 15 fine 139 | lost, one search restart | -971 | 20600 |
| vdda +90 mV, stand-in DAC responses | band 15 fine 139 | lost, two search restarts | -858 | 20200 |

The stand-in DAC responses (the cycle frequency after the 256 LSB step of the CI dac_step bench at
tt) change nothing, and neither does a 152 ppm shift with the counter on, since the counter is off
in Track.

## Cause

Two limits are crossed. The first is the Track window. The logic calls the lock lost when the
fine code leaves 128 to 895, about 30 MHz at 39.5 kHz a code in bands 14 and 15 at tt. A 90 mV
vdda step moves the ring 11.7 MHz, about 297 codes. The bands lie 15.6 MHz (about 395 codes)
apart, so the band search leaves the code as close as 186 codes to a limit, and a code that
tracking has carried towards a limit has less. The worst-placed code for 920 MHz sits 11 codes
from the lower limit, so any step towards it restarts the search.

The second is the lock monitor. Even from the code that the search picks for 920 MHz (band 14
fine 536, from reset with the step at 200 µs), the 1 µs mean runs up to 8.7 MHz off for about 2 µs
before the fine code catches up. The lock flag then drops for about 6 µs at each edge of the step,
with no search restart and about 20 cycles of slip. A sweep of the step size on that run keeps the
flag up to 20 mV (2.6 MHz) and drops it from 30 mV (3.9 MHz) on. The slip is 1.7 cycles per MHz of
step, since the loop takes about 1.7 µs to follow a frequency step.

| vdda step (mV) | 5 | 10 | 15 | 20 | 30 | 45 | 60 | 90 |
|---|---|---|---|---|---|---|---|---|
| Ring step (MHz) | 0.65 | 1.31 | 1.96 | 2.61 | 3.92 | 5.87 | 7.83 | 11.7 |
| Lock flag down (µs) | 0 | 0 | 0 | 0 | 10 | 12 | 12 | 12 |
| Slip to the end of the hold (cycles) | 1.05 | 2.22 | 3.35 | 4.38 | 6.65 | 9.87 | 13.1 | 19.6 |

Design review item DR24 took the vdda step to move the ring about 3.2 MHz. The measured pushing
is almost four times that.

## Fix

The model cannot fix this, and the circuit change belongs to the ring and DAC. For a 5 % vdda step
to keep the lock flag up from the search's own code, the ring must move less than about 2.6 MHz,
so the vdda pushing must come down to about 30 ppm/mV. To stay inside the Track window from any
code that the search picks, it must come down below about 88 ppm/mV (186 codes). DR24 proposes a
higher DAC output resistance for this. From the worst-placed code no pushing is small enough,
because that code can lie at a Track limit. A criterion from that code therefore also needs
hysteresis in the Track window, or it must be read as a statement about the codes that the search
leaves.

A ramp of both supplies across ±90 mV, from the worst-placed code at -90 mV (band 14 fine 800),
holds the lock at every slew tried from 0.23 to 1.8 mV/µs and keeps every 50 µs window within
100 kHz up to 0.41 mV/µs (a 436 µs ramp). The window error is about 200 kHz per mV/µs of slew.

## Since

The flag now holds through a 5 % step of either supply at tt, ss and ff with the pushing of the
kept bias, and the slew that keeps every 50 us window within 100 kHz is 1.65, 1.21 and 1.59 mV/µs
(the `supply_step` row of the model bench, `.ci/run` of 3cfd8f0). The pushing came down from 141.9
to 85.1 ppm/mV at tt (`supply-pushing.md`), tracking hops bands instead of restarting the search
(`track-band-hop.md`), and the tracking loop updates every 0.5 us and clears the flag only after
8 us of error above LOCK_EXIT (`loop-margins.md`); the last of these is what keeps the flag.
