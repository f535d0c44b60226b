# Loop logic ports and registers

`yt_logic` runs entirely on the 40 MHz reference (clk). The sampler and counter inputs are captured
on every rising edge, every output to the analog blocks comes straight from a flip-flop, and the
register port is a synchronous bus on the same clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 40 MHz reference |
| rst_n | in | asynchronous reset, active low, released through a two-stage synchroniser |
| state[2:0] | in | retimed sampler states from `yt_analog` |
| count[4:0] | in | retimed ring-cycle count from `yt_analog`, count[1:0] Gray coded |
| reg_sel | in | register access in this cycle |
| reg_write | in | write when high, read when low |
| reg_addr[3:0] | in | register address |
| reg_wdata[15:0] | in | write data |
| reg_rdata[15:0] | out | read data, valid in the cycle after a read |
| preset_en | in | take the preset group at reset, a static strap |
| preset_mode[1:0] | in | sequencer state after reset with preset_en high (1 Acquire, 2 Track, otherwise Start) |
| preset_coarse[4:0] | in | coarse band loaded in reset with preset_en high |
| preset_fine[9:0] | in | fine code loaded in reset with preset_en high |
| preset_ratio[12:0] | in | RATIO loaded in reset with preset_en high |
| preset_pvt[2:0] | in | PVT trim loaded in reset with preset_en high |
| coarse[4:0] | out | coarse band to the DAC |
| therm[30:0] | out | fine code MSBs, thermometer decoded |
| lsb[4:0] | out | fine code LSBs, binary |
| fine[9:0] | out | fine code, binary (observation) |
| pvt[2:0] | out | PVT trim of the DAC's scale, a higher code giving more current |
| mode[2:0] | out | sequencer state, see below |
| bias_en | out | bias enable (en_bias) |
| ring_en | out | DAC and ring enable (en_dac) |
| count_en | out | ring counter enable (en_count) |
| locked | out | lock flag |
| lock_lost | out | loss of lock, sticky until cleared in STATUS |
| search_failed | out | the band search found no band, sticky until cleared in STATUS |
| update | out | one-cycle strobe on every fine-loop update |

While rst_n is low the codes are loaded on every clk edge, so the clock must run during reset.
With preset_en low the codes reset to band 0, fine code 512 and trim 4, RATIO resets to 5888
(23.0), and the sequencer starts through Start, PVT and Search. With preset_en high the codes,
the trim, RATIO and the first state come from the preset group, which benches and production test
use. A preset start in Acquire or Track keeps the preset trim and never runs the PVT step.

## Sequencer states

| mode | State | Counter | Action |
|---|---|---|---|
| 0 | Reset | off | codes loaded, bias, DAC and ring off |
| 1 | Start | off, then on | bias on, DAC, ring and counter on after `BIAS_CYCLES`, PVT after `SETTLE_CYCLES` more |
| 6 | PVT | on | PVT trim chosen at band 15 and fine code 512, once after Start |
| 2 | Search | on | band search at fine code 512 |
| 3 | Acquire | on | acquisition loop and integer check; a code held at a rail, a ring past the fine detector's range or a check time-out searches again from the present band |
| 4 | Track | off, on for the integer check | tracking loop, lock and loss-of-lock flags, an integer check every `CHECK_INTERVAL` cycles |
| 5 | Failed | off | search or PVT step failed, codes held, leaves on a RATIO write or a restart through CONTROL |

The modes keep their numbers from before the PVT state, which is why it comes last.

## PVT trim

The trim scales the DAC's current by about 12 % a code, which moves the ring by about 8 % at every
code. The sequencer sets it once after Start so that the target lands in the middle bands. With
the counter on, band 15 and fine code 512, the walk starts at trim `PVT_START` (code 2). Each probe
sets the trim, waits `PVT_CYCLES` for the DAC's filtered gate to follow the new scale, and measures
the frequency error over four usable count pairs, as a search probe does (the same logic runs both).
When band 15 runs slow at the first code the trim steps up until it runs fast, and when it runs fast
the trim steps down until it runs slow. The walk keeps whichever of the last slow and the first fast
code has the smaller error, code 0 if band 15 is still fast there and code 7 if it is still slow.
After a change back to the other code it waits `PVT_CYCLES` once more, then goes to Search.

A walk decision needs band 15 to about 1 %, since a code moves it by 6 to 10 %. The DAC comes within
0.33 % of a trim step 2 us after it and 0.02 % after 3 us, so the 1.6 us of `PVT_CYCLES` leave about
1 % of the step, some 0.1 % of the frequency, when the probe starts to count.

The counter reads the ring modulo 32 cycles a reference period, 1.28 GHz. Since the first probe runs
at code 2 whatever the part, band 15 at code 2 must lie below 1.28 GHz to be read. That is 1.56
times the fitted tt ring there (819 MHz) and 1.37 times the tt ring at the reset code 4 (935 MHz).
The transistor runs put band 15 at code 2 at 949 MHz at ff and -40 C, and at about 1.0 GHz at the
fastest condition, ff at 85 C and 1.89 V, where the walk keeps code 1. A ring faster than 1.28 GHz
wraps, and one less than a quarter of the target above it reads below a quarter of the target. A
walk probe reading that low is taken as fast, because band 15 never runs that slow on a part that
the trim can bring in, so the walk then steps down as it should. Band 15 of the logic bench's tt
table 1.5 times fast runs at 1298 MHz at code 2 and is brought in that way. A ring faster still,
above 1495 MHz at 21.5 or 1520 MHz at 24.0, reads slow until it passes 1.28 GHz plus the target.
The walk then climbs to code 7, and the search fails or the loop locks 1.28 GHz off. In the logic
bench that point lies between the tt table 1.72 and 1.73 times fast at 21.5. The band search needs
band 0 below 1.28 GHz in the same way at the chosen code.

The search, acquisition and tracking keep the trim. A RATIO write or a loss of lock that restarts
the search does not run the PVT step again. Only a reset, or clearing and setting the enable, does.
A RATIO write during the PVT step restarts the walk for the new target, and one in Failed after a
failed PVT step runs the step again, because no trim has been chosen then. A probe without four
usable pairs in `PROBE_LIMIT` cycles ends in Failed with search_failed set. With pvt_manual set the
step is skipped and the trim follows MANUAL_PVT in every state but Reset. The walk probes band 15
whatever coarse_manual says.

## Phase detector

On every edge the retimed sampler state gives the ring's sextant. The difference from the previous
valid sample, less the expected advance of 6·frac(N) sixths, is wrapped into -3 to +3 sixths with
8 fraction bits. Acquisition sums groups of 4 differences, tracking blocks of `TRACK_BLOCK`, and the
lock monitor the last 120. A state of 000 or 111 gives no difference, and the sample after it only
becomes the new reference.

A difference at the wrap point is ambiguous by a whole ring cycle. In lock at the -85 dBc/Hz noise
limit the ring's phase moves about half a sixth rms in one reference period, and an advance of about
2 sixths either way, with a sample put across a tap edge by the aperture, reads as +3 or -3. Taken
at face value, +3 wraps to -3, so the loop loses a cycle for each such forward advance and moves the
ring a cycle on to make up for it. The detector therefore takes a difference within a quarter sixth
of ±3 as the midpoint of its two readings, near 0, in the sums. On the next edge it adds half a
cycle (3 sixths) when both neighbouring differences lean at least half a sixth the other way, which
is the trace that a sample put across an edge leaves in them. A lone reading with quiet neighbours
stays at the midpoint, where it costs half a cycle at most. While the mean difference over about the
last 8 periods lies beyond 1.5 sixths, as after a large step in frequency, an ambiguous difference
takes the mean's side at once. The wrap that the integer check counts against keeps the face value
(`notes/detector-wraps.md`).

| Detector parameter | Default | Function |
|---|---|---|
| AMBIGUOUS | 704 | magnitude in 1/256 sixth from which a difference counts as ambiguous (2.75 sixths) |
| SIDE | 128 | magnitude from which a neighbouring difference leans (half a sixth) |
| VOTE | 2 | leaning neighbours needed for the half-cycle correction |
| MEAN_SHIFT | 3 | the running mean follows each difference by 1/2^MEAN_SHIFT |
| MEAN_LIMIT | 384 | mean in 1/256 sixth beyond which an ambiguous difference takes its side (1.5 sixths) |

## Search and acquisition

Each search probe sets a band with the fine code at 512, waits `COARSE_CYCLES` for the DAC and
sums the ring advance of four usable count pairs against 6N, which resolves 1.7 MHz. Bands are
probed from 0 upwards in strides of 4 (0, 4, ... 28, then 31), the last stride is bisected, and
the band whose mid-scale lies nearer the target is kept. Band 0 already fast, band 31 still slow,
or a probe without four usable pairs in `PROBE_LIMIT` cycles ends in Failed with search_failed
set, and lock is never flagged then.

A probe that gets no usable pair for `NUDGE_IDLE` cycles raises its fine code by `NUDGE_OFFSET` and
keeps it there to the end of the probe, and `NUDGE_IDLE` more cycles without one raise it once more.
The pairs taken at the raised code count, except those of the three cycles after each step. Just
under a ratio at which the samples repeat every few cycles, 68/3 or an integer, a phase lifted only
until the first usable pair slides back where the counter cannot be read (`notes/probe-third-ratio.md`).
The offset raises the probe's reading by at most 32 LSB, under 1.6 MHz with the fitted tables' fine
steps of 24 to 49 kHz. That is below the probe's resolution and small against the 12 to 19 MHz by
which adjacent bands' fine ranges overlap, so at most it tips the choice between two bands that both
cover the target, or makes a probe that lies up to 32 LSB slow read as fast. At band 0 the latter
ends the search as failed for a target less than 1.6 MHz above the band's mid-scale, which its fine
range would still have covered.

Acquisition settles once four groups of four differences in a row each sum to at most one sixth.
The integer check then freezes the loop, offsets the fine code by `CHECK_OFFSET` so that the
phase slides, and waits for 16 count pairs in a row that pass. When no pair is usable for 32 cycles, the
fine code is raised by a further `NUDGE_OFFSET` until one is, and it drops back then. A check that has not passed in
`CHECK_CYCLES` searches again from the present band (see below). A count pair is used only when both samples lie in sextants
`COUNT_EDGE` + 1 to `COUNT_EDGE` + 4, and one whose low bits read 00 only in the last two of them.
The counter timing run on the drawn block (`notes/counter-edge-drawn-block.md`) finds the count
stepping 4.33 to 5.22 sextants after entry into sampled sextant 0 at tt, ss and ff, with stale
upper bits read no later than 7.16 (the counter bench at ss). With `COUNT_EDGE` at 5 the check
drops sextants 4 and 5, uses 0 to 3, and reads 00 counts only in sextants 2 and 3, at least 0.84
sextant past the last stale read.

The fine detector reads the ring only within half the reference (20 MHz) of the target, and beyond
that it aliases. A start at the very end of a band's fine range can settle toward N + 1: with the
code at 1023 and the ring 33 MHz fast, the detector reads 7 MHz slow and holds the code at the rail,
so acquisition never settles and no check runs. Acquisition therefore leaves for a search in three
cases, each with the counter that runs in Acquire:

| Condition | Measure |
|---|---|
| the fine code at 0 or 1023 for `RAIL_RUN` (8) acquisition updates in a row | a target outside the band, or a ring aliased into reading the wrong way |
| more than half of a block of `WATCH_PAIRS` (8) usable count pairs read one ring cycle more, or one less, than the detector implies | the ring more than about 20 MHz from the target |
| an integer check without 16 passing pairs in `CHECK_CYCLES` | the loop settled on a wrong integer |

That search starts at the present band instead of band 0 and steps by one band: down while its
probes at mid-scale run fast, up while they run slow, until a probe crosses the target, and it keeps
the nearer of the last two bands as the full search does. Each probe measures the error with the
counter, so the band is never stepped toward the rail on the detector's reading, which would take
the ring further from N. A ring one integer off lies two to three bands away, so this search takes
two or three probes where a restart from band 0 took about 30 us. A local search that reaches band 0
fast or band 31 slow, or a probe without four usable pairs, ends in Failed as the full search does.
With coarse_manual or fine_manual set no local search is made.

## Tracking

In Track the loop updates every `TRACK_BLOCK` cycles, 20 (0.5 us). Each update adds the sum of the
latest 20 wrapped differences, which is the ring's phase change since the previous update, times
the tracking gain to the accumulator, so the fine code follows the phase error and the mean
frequency error goes to zero. The loop gain per update is G = K x 1536 x LSB x 0.5 us, with K the
GAIN fraction (fine LSB per 1/256 sixth) and LSB the fine step in Hz. The reset gain of 5/256
gives G = 0.61 with the 40.4 kHz LSB of the tt band table near 920 MHz, 0.56 at ss (37.1 kHz) and
0.65 at ff (43.1 kHz), the same G per update as the loop of 1 us updates at 5/512 that it replaces,
twice as often: by the open-loop model of `notes/model-lock-window.md`, with the same 150 ns of
pipeline and DAC delay, now 0.3 of an update, the crossover moves from 96 to 190 kHz at tt and
the phase margin from 68 to 63 degrees (175 kHz and 65 degrees at ss, 202 kHz and 61 at ff). A part whose LSB differs
should keep G between about 0.4 and 0.9 through the numerator and shift. Why the loop is faster is
in `notes/loop-margins.md`.

When an update takes the fine code above 895 (below 128), the band moves up (down) by one and the
fine code down (up) by `BAND_HOP` on the next edge, without clearing the detector or the lock
monitor, so tracking follows slow drift across band edges (`notes/track-band-hop.md`). With
coarse_manual set no hop is made. The window is judged on the loop's own code, without the offsets
of the DAC code.

### Integer check in Track

In Track the counter is off and the detector sees only the fraction of N, so a ring step of more
than 20 MHz would leave the loop at N + 1 or N - 1 with the lock flag up. The integer check turns
the counter on near the end of every `CHECK_INTERVAL` (4096 cycles, 102.4 us), counted from the
entry into Track. The tracking loop keeps running through it.

| Cycles of the check | Counter | Loop | Pairs |
|---|---|---|---|
| `CHECK_LEAD` (8) | on | tracks | not read, the counter starts |
| `CHECK_PLAIN` (24) | on | tracks | read; with `SLIP_PAIRS` (4) or more the check is judged here and ends |
| `SLIDE_UPDATES` (64) updates, 1280 cycles (32 us) | off | each update's sum carries `SLIDE_STEP` (8) more | none |
| `CHECK_LEAD` | on | tracks | not read |
| `CHECK_PLAIN` | on | tracks | read, then judged at the end of the interval |

The last three rows run only after a plain read with fewer than `SLIP_PAIRS` pairs. The plain read
starts 1344 cycles (33.6 us) before the end of the interval, so that they fit in it.

A held phase can sit where no count pair is readable: the edge guard drops two of six positions,
and with the ripple window up to four. At an integer ratio the sampled phase repeats every cycle,
so a plain read finds no pair there for as long as the loop holds that phase. The slide moves the
held phase. With `SLIDE_STEP` q8 sixths added to each update's sum, the loop settles with the ring
that much further behind at each update, so over the 64 updates the phase moves by 512/256 = two
sextants and stays there. That is 2/6 of a ring cycle in 32 us, a mean frequency 10.4 kHz low, so
no 10 us mean moves by more than 10.4 kHz and no 50 us mean by more than 6.7 kHz. Two sextants
reach a readable position from anywhere in an unreadable stretch of two, and the next interval's
slide does so from a stretch of four. Since the phase stays where the slide leaves it, the plain
reads that follow at that ratio decide with no slide.

The counter itself moves the ring 52 to 256 ppm fast at ff to ss while it runs (`count_shift_ppm`,
about 245 kHz at ss). The loop takes that out with its time constant of 0.84 us, so over the 32
cycles of a read the phase moves ahead by at most about 0.13 ring cycles at ss and back after it,
which moves a 10 us mean by at most about 13 kHz.

A pair that reads one ring cycle more (less) than the detector implies counts as over (under). A
slip is called only when at least `SLIP_PAIRS` pairs were read and more than half of them are over,
or more than half under. At N a single difference that wraps by a whole cycle makes only its own
pair disagree, so one pair never calls a slip. A slip clears the lock flag, sets lock_lost and
returns to Acquire with the counter on, where the counter's pairs read the ring past the detector's
range and acquisition searches again from the present band. A check with fewer than `SLIP_PAIRS`
pairs decides nothing, and the next interval checks again. `make ring-steps` steps the ring by 30
MHz at 150 us, up at 23.0 and 24.0 and down at 23.0 and 21.5, at tt, ss and ff with seeds 1 to 12:
all 144 are called as slips and lock again, 219 to 362 us from reset. Steps of 38 to 41 MHz up
and 39 and 40 MHz down at 23.0 on the tt table, which leave the ring so near N ± 1 that the lock
monitor's window barely moves, are called in all 36 runs of seeds 1 to 6, locking again 223 to 326
us from reset (`make ring-steps` at 66a1311).

The counter's cost is its duty: on for 32 cycles in a check that ends after the plain read and for
64 in one that slides, 0.8 % and 1.6 % of the interval. Averaged over Track from the lock flag on,
the model gives a counter duty of 0.96, 0.96 and 0.98 % at tt, ss and ff with the fitted noise (24
runs of 1 ms a corner at 21.5, 23.0 and 24.0, seeds 11 to 18) and 0.91, 0.92 and 0.91 % with the
noise raised to -85 dBc/Hz (90 runs, seeds 11 to 40), with no slip and no unended run (`yt_model
window` on the tables of the model bench at 66a1311). The counter's average power in Track is its
power while counting times that duty, which the power row, judged with the counter off, leaves out.

The lock monitor judges the 120-difference window at the end of every 40 differences (1 us), apart
from the loop's updates. Lock is flagged after four judgements in a row below LOCK_ENTER and cleared
after `EXIT_RUN` (8) in a row above LOCK_EXIT, so a slip that a supply step leaves in three or four
windows does not clear it (`notes/loop-margins.md`). Loss of lock sets lock_lost and restarts the
search from band 0; a slip that the integer check calls sets lock_lost too. It is called when an update leaves the fine code above 895 in band 31 or below 128 in band 0
(outside 128 to 895 in any band with coarse_manual set), and after 16 judgements in a row above
LOCK_EXIT.
At the -85 dBc/Hz noise limit the window has about 270 kHz rms of error with this loop
(`notes/model-lock-window.md`), so the limits of 200 and 600 kHz let the flag rise and then hold
there, while at -100 dBc/Hz (about 56 kHz rms) LOCK_ENTER still lies near four sigma.

## Parameters

| Parameter | Default | Function |
|---|---|---|
| BIAS_CYCLES | 200 (5 us) | bias alone before DAC, ring and counter are enabled |
| SETTLE_CYCLES | 400 (10 us) | DAC settling to 0.2% before the search: in the start-up run the DAC current stays within 0.2 % from 2.5 to 4.4 us after en_dac (ff to ss) and within 0.082 % from 10 us on (model bench at commit d59a6f7) |
| COARSE_CYCLES | 64 (1.6 us) | DAC settling after each band change in the search |
| PVT_CYCLES | 64 (1.6 us) | DAC settling after each trim change in the PVT step |
| PVT_START | 2 | trim at which the PVT step's walk starts |
| PROBE_LIMIT | 256 | cycles a probe of the search or the PVT step may take to find four usable count pairs |
| COUNT_EDGE | 5 | sampled sextant at whose entry the count is taken to step |
| RIPPLE_WINDOW | 3 | sextants after COUNT_EDGE in which a count with low bits 00 is rejected |
| EDGE_GUARD | 1 | sextants each side of COUNT_EDGE in which every count is rejected |
| FRACTION_BITS | 10 | fraction bits of the loop accumulator below the fine LSB |
| SETTLE_LIMIT | 256 | largest summed error of an acquisition group that counts as settled (1/256 sixth) |
| CHECK_OFFSET | 8 | fine LSB added during the integer check |
| CHECK_CYCLES | 512 | integer check limit before the search restarts |
| NUDGE_IDLE | 32 | cycles without a usable count pair before a nudge |
| NUDGE_OFFSET | 16 | fine LSB added while the phase is nudged, and once more in a probe still without a usable pair |
| TRACK_BLOCK | 20 (0.5 us) | differences in each tracking update |
| EXIT_RUN | 8 | lock monitor judgements in a row above LOCK_EXIT that clear the lock flag |
| LOSS_RUN | 16 | lock monitor judgements in a row above LOCK_EXIT that count as loss of lock |
| BAND_HOP | 392 | fine codes taken off (added to) the fine code when tracking moves up (down) a band, the band step of the present DAC at tt, ss and ff within 27 codes |
| RAIL_RUN | 8 | acquisition updates in a row with the fine code at 0 or 1023 before the search from the present band |
| WATCH_PAIRS | 8 | usable count pairs in each block that Acquire judges for a ring past the detector's range |
| SLIP_PAIRS | 4 | fewest count pairs on which a slip is called |
| CHECK_INTERVAL | 4096 (102.4 us) | cycles from one integer check in Track to the next, a power of two |
| CHECK_LEAD | 8 | cycles of counter before its pairs are read |
| CHECK_PLAIN | 24 | cycles of pairs read in each read of the check |
| SLIDE_UPDATES | 64 | tracking updates of the slide after a plain read that decides nothing |
| SLIDE_STEP | 8 | q8 sixths added to each tracking sum during the slide, two sextants over SLIDE_UPDATES |

## Registers

Reads of an unused address return zero, and writes to a read-only field are ignored.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | RATIO | rw | [12:0] | 5888 or preset_ratio | N times 256. A write clears lock and retargets the loop (see below) |
| 0x1 | CONTROL | rw | [0] enable | 1 | cleared, the sequencer goes to Reset and stays there; set again, it starts through Start |
| | | | [1] coarse_manual | 0 | the search is skipped and MANUAL's band is used |
| | | | [2] fine_manual | 0 | the loop is open and the fine code follows MANUAL |
| | | | [3] hold_acquire | 0 | no hand-off from Acquire to Track |
| | | | [4] pvt_manual | 0 | the PVT step is skipped and MANUAL_PVT's trim is used |
| 0x2 | MANUAL | rw | [9:0] fine | 512 | manual fine code |
| | | | [14:10] coarse | 0 | manual band |
| 0x3 | GAIN | rw | [3:0] acquire numerator | 1 | acquisition step, numerator / 2^shift fine LSB per 1/256 sixth of summed error |
| | | | [7:4] acquire shift | 4 | |
| | | | [11:8] track numerator | 5 | tracking step, same scaling on the latest block of 20 differences |
| | | | [15:12] track shift | 8 | |
| 0x4 | LOCK_ENTER | rw | [15:0] | 921 | window error below which an update counts as good (1/256 sixth over 120 differences, 921 is about 200 kHz) |
| 0x5 | LOCK_EXIT | rw | [15:0] | 2765 | window error above which an update counts as bad (about 600 kHz) |
| 0x6 | CODE_STEP | rw | [11:0] | 889 | fine codes per RATIO step with 8 fraction bits (889 is a 45 kHz LSB) |
| 0x7 | MANUAL_PVT | rw | [2:0] | 4 | manual trim |
| 0x8 | STATUS | r, w1c | [2:0] mode | 0 | sequencer state |
| | | | [3] locked | 0 | |
| | | | [4] lock_lost | 0 | loss of lock or a slip in Track, write 1 to clear |
| | | | [5] search_failed | 0 | write 1 to clear |
| | | | [6] confirmed | 0 | integer check passed |
| | | | [7] count_en | 0 | |
| | | | [8] bias_en | 0 | |
| | | | [9] ring_en | 0 | |
| | | | [14:10] coarse | 0 | present band |
| 0x9 | FINE | r | [9:0] | 512 | present fine code |
| 0xA | PVT | r | [2:0] | 4 or preset_pvt | present trim |

A RATIO write in Acquire or Track predicts the new fine code from the present one, the ratio
change and CODE_STEP. When the prediction lies in the middle three quarters of the fine range
(128 to 895), the fine code is set to it and the sequencer goes to Acquire, with the counter on
and the integer check. Otherwise, and for a write during Search or Failed, the search restarts. A write during Reset or
Start only sets the target of the coming search.
For example, a step from 23.0 to 23.25 is 64 RATIO steps, so with CODE_STEP at 889 the fine code
moves by 222.

## Timing

`flow/yt_logic.sdc` constrains the logic for the stock OpenROAD flow (`flow/run.sh`, `make flow`).
The flow reads it before the clock tree with an ideal clock, and again after the tree with the
clock propagated, before its timing repair (`flow/post_cts.tcl`), since the tree's 0.47 to 1.41 ns
of insertion delay moves every port's budget. Every register and output is timed against the one
clock, with 5 % early and late derates on every cell and net.

| Ports | SDC | What the figures stand for |
|---|---|---|
| clk | 25 ns period, 0.25 ns setup and 0.05 ns hold uncertainty, 0.15 ns input edge | the 40 MHz reference from the reference buffer, its edge and jitter |
| state[2:0], count[4:0] | input delay 0.25 ns min, 2.0 ns max | the retiming flip-flops in `yt_osc` and `yt_counter` clock on ref, 0.25 to 0.43 ns after the sampler's aperture (ff to ss, `doc/notes/sampler-aperture.md`), so their bits change no sooner than 0.25 ns after the edge at clk and, with clock-to-Q and wire, within 2 ns. Clock-to-Q of those flip-flops was not measured apart, so 2 ns is a bound with margin, not a figure |
| coarse, therm, lsb, fine, pvt, bias_en, ring_en, count_en | output delay 20 ns max, 0 min; 20 fF load | each comes straight from a flip-flop and must be at the analog pins 5 ns after the edge at clk, a twentieth of the 100 ns that the DAC has to settle (the `dac_settle` row gives 10.5 to 13.6 ns for a 256 LSB step from code 384 to 640, whose binary bits are 0; a 222 LSB step at codes with binary bits set takes 30.3 to 31.3 ns), so that all bits of a code change start within 5 ns of each other and settle within the same update. The loop updates every 4 cycles in Acquire and every 20 in Track |
| reg_*, preset_* | input delay 10 ns max, 0 min | a host on the same reference: 40 % of the period for its flip-flops and wires, and no hold credit |
| reg_rdata, mode, locked, lock_lost, search_failed, update | output delay 10 ns max, 0 min; 10 fF load | the same host's set-up time and wires |
| rst_n | false path, input delay 0 | asynchronous; it reaches only the clears of the two flip-flops of the reset synchroniser (`rtl/yt_reset_sync.sv`), whose output, which clears every other register, is timed as data (recovery and removal) |

The inputs from the analog blocks keep their hold check against the propagated clock: they may
change 0.25 ns after the edge at clk while the logic's registers see that edge 0.47 ns (ff) to
1.41 ns (ss) later through the tree, so the flow adds delay on those inputs until hold is met.

In the flow bench of commit b547e40 (`make flow`), the routed logic has these slacks, each with
the 5 % derates, on the flow's nominal parasitics. The clock tree's latency is 1.16 to 1.41 ns at ss
and 0.47 to 0.57 ns at ff.

| Paths | ss, 100 C, 1.60 V | ff, -40 C, 1.95 V |
|---|---|---|
| worst setup, all paths | 1.13 ns, RATIO through the lock monitor's window comparison | 3.44 ns, a fine-code output |
| worst hold, all paths | 0.29 ns, count into its capture register | 0.12 ns, removal at the detector's window sum |
| setup into the DAC and enables | 1.20 ns (the codes at the pins 3.8 ns after the edge) | 3.44 ns |
| hold from state and count | 0.29 ns | 0.15 ns |
| register port and presets, setup and hold | 1.53 and 0.71 ns | 11.24 and 0.13 ns |

The slow corner lies under the supply's 1.71 V floor and the fast one over its 1.89 V ceiling.
The parasitics are the flow's own extraction at nominal RC for both corners; the 5 % net derate
covers part of the kit's RC spread, which was not applied apart.

## Testbenches

Two Icarus testbenches run the RTL alone, both from the logic bench through `benches/icarus.sh`.
The reset testbench (`benches/tb/yt_logic_reset_tb.sv`) holds reset with every input unknown
except the clock and the preset strap, once with preset_en low and once with a preset into
tracking, and prints `reset_unknowns`, the output bits still unknown at the end of reset and 20
cycles after it. The search testbench (`benches/tb/yt_search_tb.sv`) closes the logic around a
behavioural ring table (a linear band table, the fine LSB, every frequency scaled by 1.083 for
each trim code above 4, a 0.4 us first-order lag on band and trim changes, and a counter that steps
2.5 sextants into the cycle with its upper bits stale until 4.0) and prints `search_failures`. A
case known to fail stays in as a listed miss with its reason in a comment. It is counted under
`search_listed_misses`, not under `search_failures`, and its name is printed, while a listed case
that passes counts as a failure. Its cases and the figures of one run (`signoff sim ... logic` at
this revision) are:

| Case | Result |
|---|---|
| Start from reset at 21.5, 23.0 and 24.0, band tables typical (780 MHz + 15 MHz a band, 45 kHz LSB at trim 4), 1.5 times fast and 0.7 times slow | 9 of 9 locked at trims 0 to 3, lock flag 38.6 to 44.8 us after reset, mean error over the last 10 us at most 5.7 kHz |
| 23.0 and 24.0 with the counter at the late end (2.9 and 4.5 sextants), six start phases | 12 of 12 locked |
| Preset into tracking 2 MHz below 23.0 | locked at 10.25 us at the preset trim 4, no PVT step and no search |
| Highest band short of 24.0 at trim 7, band 0 above 21.5 at trim 0 | both end in Failed with search_failed and no lock, at trims 7 and 0 |
| STATUS read, search_failed cleared, enable cleared | as in the register table |
| RATIO 23.0 to 23.25 while locked | the search locks 23.0 at trim 3, band 14, fine 654, where the LSB is 41.6 kHz and 23.25 needs fine 895, so tracking leaves the middle range and hops to band 15, relocked with no probe |
| RATIO 23.0 to 23.25 from a preset into Acquire at trim 4, band 9, fine 624 | relocked in Acquire without a probe, mean error 3.0 kHz |
| RATIO 23.25 to 24.0 while locked | searched and relocked at the same trim, no second PVT step |
| Band table drifting 30 MHz down, and 30 MHz up, over 300 us while locked | two band hops up on the way down and one down on the way up, no probe and no lock_lost, mean error 2.8 kHz at the end |
| PVT step at 21.5, 23.0 and 24.0 on the typical table (band 15 at 1005 MHz at trim 4) | trims probed 2, 3 and back to 2; 2 to 3; 2 to 4 and back to 3; all locked |
| Manual trim 6 written during Start | no PVT step, trim 6 in the PVT register, locked |

These are behavioural runs of the logic, not the logic bench around the fitted model.

The flow bench checks the routed netlist against the RTL. The loop model writes the logic's ports
at every clock edge of a cold start at ratio 23.0 on the tt band table, through Start, the trim
walk, Search and Acquire into Track (`--ports`, `tests/cases/logic/activity.txt`), and Icarus
replays the inputs through `6_final.v` with the kit's cell models (`flow/tb/yt_logic_replay_tb.v`).
Every output is compared at every edge with rst_n high, 11998 of the 12000, and the mismatches are
the row `flow_replay`. The same replay gives the switching activity of the power figure over its
last 100 us. The gates have no delay in the cell models, so the replay checks the logic, not its
timing. `flow/tests/replay_test.sh` (in `make test`) runs the testbench on the RTL itself. There,
one output bit changed in the record gives one mismatch, and a short line, a record that ends
early and a window before Track each fail.
