# Power by block at tt

The loop bench reads one analog power figure, vdda and vddb together, from its tracking run at
reference phase 0. To see where that power goes, we run the same deck with a zero-volt source in
every block's supply pin (`make power-blocks`, `benches/power_blocks.sh`, outside CI). The study
runs the loop bench's code search for 920 MHz and then its tracking run at the found codes: the
whole IP on transistors with the drawn `yt_osc`, ratio 23.0, preset in Track, counter off, the
mixer switch on lo, 191 ns, with the power averaged over 41 to 191 ns as the loop bench does.

## How the supply is split

The bench's own sources and their 1 ohm resistors stay as they are, so the run is the loop bench's
own and the block currents add to its supply currents exactly. `benches/power_blocks.spice` is
`ip/analog.spice` with a zero-volt source between each block's supply pin and the IP's vdda, vddb
or vring net. Each hangs from that net, so no block is fed through another. Inside `yt_osc` the
supply pins of the drawn transistors are renamed by block, each device placed by its output net
(its gate for the dummy load, whose other pins are all on vddb), and a device that falls in no
block stops the bench. The wire capacitances of the extraction stay on vddb and vring.

The DAC is a current source from vdda, so every microamp that the ring and the taps draw from vring
costs vdda times that current. The vring branches are costed that way, and "DAC and bias overhead"
is what vdda delivers less the DAC's whole output into vring. Each tap has its first stage on vring
and its second (and, for the sampler taps, third) on vddb, and both go to the tap's block.

## Result

`make power-blocks` at commit 76ea7fb (`signoff sim signoff/studies/power.toml power_blocks --corner
tt`), trim 4, band 14, fine 547, lo at 920.14 MHz. Average power in uW over 41 to 191 ns:

| Block | From vdda | From vddb | Total | Share |
|---|---|---|---|---|
| Ring, three stages on vring | 114.7 | | 114.7 | 17.2 % |
| DAC and bias overhead (bias 45.8, DAC 19.0) | 64.8 | | 64.8 | 9.7 % |
| Sampler taps, three | 31.0 | 185.9 | 216.9 | 32.6 % |
| Samplers and retiming flip-flops | | 44.8 | 44.8 | 6.7 % |
| Counter, off, and its tap | 10.4 | 15.1 | 25.5 | 3.8 % |
| LO buffer and its tap, into the mixer gates | 10.3 | 150.4 | 160.7 | 24.1 % |
| Dummy tap and its load | 10.5 | 14.0 | 24.5 | 3.7 % |
| Reference path, ref buffer and retiming delay | | 14.3 | 14.3 | 2.1 % |
| Sum of the blocks | 241.7 | 424.5 | 666.2 | |

The blocks add to 666.224 uW and the run's supplies deliver 0.66623 mW, the difference (0.004 uW)
being the extracted wire capacitance on vddb and vring, which stays outside the split. The loop
bench's `analog_power_mw` was 0.666 mW at tt in the `.ci/run` of 3cfd8f0. The blocks, the fixture,
the logic and the loop bench's tracking deck have not changed since that commit, and the study
runs the loop bench's own code search, which found band 14, fine 547 at trim 4 (as the counter
bench did at tt), so the two agree to the digits given.

The DAC's output into vring, 98.3 uA, costs 176.9 uW of vdda. Of that, 123.5 uW reaches vring (at
about 1.26 V) and 53.4 uW is dropped across the DAC's output devices. Only 65 % of the vring current
goes to the ring's own stages, because the six taps' first stages, each 5.7 to 5.8 uA, sit on vring
too.

The sampler taps take a third of the total, nearly all of it in their vddb stages (62 uW each),
whose third stage drives the sample wire, the pass gate and the hold node at the ring frequency.
The buffer is next: its output stage alone takes 136.3 uW, of which the mixer's 30 fF of gate at
1.8 V and 920 MHz accounts for about 89 uW by C V^2 f. The counter is off, and its own leakage is
0.006 uW, but its tap runs with the ring and takes 25.5 uW, as much as the dummy tap that keeps
the three ring nodes equally loaded. In Track the counter tap and the dummy tap together cost
50.0 uW, 7.5 % of the total. The samplers' pass gates draw only junction current (0.002 uW), so
the 44.8 uW of that row are the retiming flip-flops, which we put down mostly to their input stages
following the hold nodes while the samplers track.

## At ss and ff

The same study at ss (`signoff sim signoff/studies/power.toml power_blocks --corner ss` at commit
76ea7fb, trim 5, band 17, fine 538) draws 0.61418 mW, the loop bench's 0.614 mW at ss, and its
blocks add to it within 0.001 uW. The ring's share stays at 114.6 uW, a larger current from the
1.71 V supply, and every other block draws less than at tt.

| Block | tt, uW | ss, uW |
|---|---|---|
| Ring | 114.7 | 114.6 |
| DAC and bias overhead | 64.8 | 57.5 |
| Sampler taps | 216.9 | 200.5 |
| Samplers and retiming flip-flops | 44.8 | 37.1 |
| Counter, off, and its tap | 25.5 | 23.8 |
| LO buffer and its tap | 160.7 | 144.7 |
| Dummy tap and its load | 24.5 | 22.9 |
| Reference path | 14.3 | 13.1 |
| Sum | 666.2 | 614.2 |

At ff the study's operating point was not found: dynamic gmin, true gmin and source stepping all
failed, and the transient operating point had run for 30 minutes when the run was stopped. The same
deck with `ip/analog.spice` in place of the split top level, which is the loop bench's tracking deck
at ff, solved its operating point by dynamic gmin stepping in about a minute (an `op` of that deck
alone, run by hand from the study's ff folder at commit 76ea7fb). The zero-volt sources change nothing in the circuit but the
matrix that the stepping walks, and that was enough to lose the operating point at ff. The study is
therefore made at tt, and ss is given for comparison.

The logic takes 1617 uW at tt in Track from the standard cells' supply (flow bench,
`doc/registers.md`), so the whole IP draws about 2.28 mW, of which the analog blocks are 29 %.

The same run reads lo above half of vddb for 62.94 % of each ring cycle, the mean of 137 cycles
(62.93 to 62.97 %), which is the loop bench's new `lo_duty_pct` figure on the same deck. The ss run
reads 59.81 % (59.79 to 59.82 %).
