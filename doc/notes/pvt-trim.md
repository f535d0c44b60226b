# PVT trim

The ring needs 88 to 103 uA for 920 MHz at every corner and temperature, while the DAC's scale
follows its bias. The bias is now flat in temperature (`bias-temperature.md`), and a 3-bit trim
of its output mirror takes out the process spread that is left: each code raises the DAC's scale
by 8.5 to 12.3 %, 2.03 times over the eight codes. The sequencer sets the trim once after start-up
with the counter, so that 920 MHz lands in the middle bands, and the band search, acquisition and
tracking keep it.

## Why a trim

Two other designs were weighed against the same spread (the scale at slow, -40 C, 1.71 V must be at
least 0.86 of that at fast, 85 C, 1.71 V, with the DAC's 2.1:1 span).

| Design | What it needs | Why not |
|---|---|---|
| A bias that tracks the ring | a current that is higher at slow process, by 8 to 13 % over fast | A V/R current from the kit's resistors moves the other way: the resistor corners sit with the MOS corners (ss with high resistance), 15 % each way for `xhigh_po`. |
| A wider coarse range | a span of 2.6 to 2.8 to 1 | The fine step, the loop gain and the top band's headroom all move with it, and the headroom is already the tightest margin (1.473 V at slow and cold). |
| A flat bias and a trim | 2 or 3 bits of about 12 % | Chosen. The core alone gives a ratio of 0.816 at one code, 1.093 at the codes chosen. |

## Sequencer step

The step sits between Start and Search (mode 6). With the counter on, band 15 and fine code 512,
the trim is stepped and the frequency error is counted over four usable count pairs, exactly as a
band probe does. The walk starts at code 2, goes up until the ring runs fast (or down until it runs
slow) and keeps whichever of the last slow and the first fast code lies nearer the target (code 0
if still fast, code 7 if still slow). Every
trim step waits 64 reference cycles (1.6 us) before it counts. A trim bit that changes empties the
DAC's filter timer as a coarse bit does, so the cells' gates follow the bias at once. In a
transient of bias and DAC at tt (band 15, fine code 512, vring held at 1.262 V, trim 4 to 5, a
scratch deck on the fixture of `yt_dac_basis`) the timer fell from 1.80 to 0.01 V at the step and
the DAC's current went from 100.33 uA to 112.09 uA at 1.6 us, 112.20 uA at 3 us and 112.47 uA
after 60 us. The last 0.3 % is the bias's own output settling behind its load, which stays on
while the bypass is open and then fades over some tens of microseconds; a walk decision needs
about 1 %, since a code moves band 15 by 6 to 10 %, but the band search starts with the DAC about
0.3 % low, about 1.6 MHz at the band choice, and the model does not carry that tail. A RATIO write
or a loss of lock restarts the search at the same trim; only reset or a disable reruns the step.
Registers, the manual trim and the walk's details are in `../registers.md`.

The ring runs at most one code above the target during an upward walk, about 8 % above it, and the
band search's strides then start from band 0. The ring bench prints the highest probe of both,
`probe_max_mhz`, against the counter's 1.28 GHz (rows `probe_max` at tt, ss, ff and both crossings).

## Benches

Every bench that runs the ring takes the trim that the sequencer would choose for its target at its
corner (`yt_choose_pvt` in `benches/lib.sh`): ring points of the whole IP at band 15 fine 512. The
ring's frequency rises with the code, so the bench starts at codes 3 and 4 and moves outwards until
the target lies between two codes, which gives the sequencer's choice with two to four ring points.
The DAC bench runs at code 4, the code in reset, since the trim moves every cell's gate alike
through vbp. The pn bench chooses by DC currents against the ring's current for 920 MHz, which gives
the same order. The model bench scales the chosen code's band-end currents to every other code by band
15's DC current there and reads them through the ring's f(I), which takes ring points at band 15
at every code that its walk can visit (`../model.md`).

Band 15 at mid-scale by trim code in MHz, from the model bench's ring points (`signoff sim` at
commit 5c21b65, extracted `yt_osc`):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | Chosen |
|---|---|---|---|---|---|---|---|---|
| tt | 690.0 | 755.8 | 818.8 | 879.4 | 934.8 | 1018.3 | | 4 |
| ss | 611.9 | 668.5 | 722.6 | 774.5 | 821.4 | 892.0 | 958.6 | 5 |
| ff | 796.4 | 874.0 | 948.7 | 1020.7 | | | | 2 |

## Lock time

The walk adds its probes to the lock time. With a walk from code 0 and 128 reference cycles of
settling a probe, the model bench gave 66.1, 72.55 and 58.4 us at tt, ss and ff (limit 80, commit
5c21b65), against 42.7, 44.5 and 45.8 us before the trim. The walk now starts at code 2 and steps
up or down, and waits 64 cycles a probe: `yt_model lock` on the same tables gives 52.3, 54.9 and
49.4 us. Starting at code 2 sets the counter's limit on the walk: band 15 at code 2 must stay under
1.28 GHz, about 1.37 times the tt ring at its chosen code, and a probe that reads under a quarter of
the target, as a ring past the counter's range does when its count wraps, counts as fast.
