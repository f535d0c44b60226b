# Differences at the detector's wrap point

The window-error row of the model bench (the largest mean error of a 50 us window after lock, at -85
dBc/Hz) was met in CI on two seeds a ratio, but runs of other seeds crossed 100 kHz at ss and 23.0
in 3 of 800 runs and at ff and 21.5 in 1 of 400. The tail came from single differences at the
detector's wrap point, which the detector took at face value and so lost a whole ring cycle. The
detector now takes such a difference as the midpoint of its two readings and corrects it one
difference later when its neighbours show which reading was right.

## Cause

At -85 dBc/Hz the ring's phase moves about 0.54 sextant rms in one reference period. Quantisation
and the aperture (60 ps at ss, a third of a sextant) add up to a sextant to each sampled
difference, so an advance of about 2 sextants more or less than expected sometimes reads as 3.
The detector wraps differences into -3 to +3 sextants, with +3 itself wrapped to -3. A reading of 3
that came from a forward advance therefore enters the sums a whole cycle short, and the tracking
loop, whose fine code follows the summed phase, then moves the ring one cycle on to make up for it.
One such cycle in a 50 us window is 20 kHz of mean error, and all of them point the same way.

We printed the sampled sextant and the model ring's phase at every edge from a local copy of the
model (a print in `model/loop.cpp` that was not kept), at the ss tables of the commands below, 23.0, seeds 101 to
160, logic of commit ae40796. In Track, 288 of 3.02 million differences read ±3, one in 10⁴, and
the true advance behind them was 1.99 sextants on average in magnitude. 160 of the 288 came from
forward advances and were read as -3, a whole cycle wrong.

The neighbours of such a difference tell the two cases apart. A sample that the aperture put across
an edge raises one difference and lowers the next by one sextant, so a reading of 3 that a forward
advance reached through such a sample leaves a neighbour leaning back. With the neighbours' face
values taken as leaning when they lie half a sextant or more from 0:

| Neighbours before and after | Forward advance | Backward advance |
|---|---|---|
| both lean back (each ≤ -0.5) | 35 | 0 |
| both lean forward (each ≥ 0.5) | 0 | 25 |
| one leans back, the other level | 72 | 9 |
| one leans forward, the other level | 6 | 58 |
| both level, or one each way | 47 | 36 |

A lone reading with quiet neighbours is a coin toss between the two readings, and only its midpoint
is never a whole cycle wrong.

## Design

The detector (`rtl/yt_phase_detector.sv`) finds a difference within a quarter sextant of ±3
(`AMBIGUOUS`, 704 in 1/256 sextant) from the unwrapped difference, beside the wrap, and gives the
sums its midpoint, its value less 3 sextants toward 0. On the next edge, once the neighbour after it
is known, it decides. When both neighbours lean the other way by at least half a sextant (`SIDE`,
`VOTE`), the missing half cycle (3 sextants) is registered and enters the sums with the following
valid difference, through the block sums' carry input. The half cycle arrives two edges late, which
does no harm to sums that are running totals of phase, and nothing in the loop waits for it. When
the difference after it is missing (a state of 000 or 111) the midpoint stays. A running mean of the
differences over about 8 periods (`MEAN_SHIFT`) decides at once when it lies beyond 1.5 sextants
(`MEAN_LIMIT`), as during a large step in frequency, where the likely reading lies on the mean's
side. The integer check keeps the face value's wrap, which is what the counter counts against. The
ambiguous differences are found and placed by comparisons of the unwrapped difference in parallel
with the wrap's own, because the path from RATIO through the detector to the lock monitor's
comparison is the logic's longest (`notes/logic-timing.md`).

In lock the mean lies within a few tenths of a sextant of 0 (with differences of about 0.7 sextant
rms and a weight of 1/8, its rms is about 0.2 sextant), so every reading at the wrap point costs
either nothing or half a cycle in a random direction, and the bias of the face value is gone.

## Attempts

Each attempt ran `yt_model window` on the ss tables at 23.0 over seeds 101 to 200, one run an
invocation, the same seeds for each, with the commands below. The rules were built from this
detector with `VOTE` at 3 (which never corrects), 1 and 2, and the graded rule as a local change
that was not kept. The build with 2 gave the same figure for every seed as commit c5d22bf.

| Attempt | Change | Worst of 100 | 90th percentile | Mean of the worst windows |
|---|---|---|---|---|
| Face value (ae40796) | | 92.7 kHz | 78.5 kHz | 64.6 kHz |
| Midpoint only | every reading within a quarter sextant of ±3 as its midpoint, no correction | 78.9 kHz | 64.6 kHz | 58.1 kHz |
| One neighbour | midpoint, corrected when the two neighbours' leanings add to at least one | 79.0 kHz | 65.3 kHz | 58.0 kHz |
| Both neighbours (kept) | midpoint, corrected when both neighbours lean the other way | 77.6 kHz | 63.2 kHz | 57.5 kHz |
| Graded | midpoint, corrected by a quarter cycle for each neighbour that leans the other way | 77.6 kHz | 63.9 kHz | 57.3 kHz |

Over seeds 101 to 500 the graded rule gave 77.6 kHz at worst, 63.8 kHz at the 90th percentile and
57.0 kHz on average, and the kept rule 80.6, 64.2 and 57.4 kHz.

The three rules that correct differ by less than the spread of 100 seeds. By the table above a
correction on one neighbour alone is wrong about one time in ten, and a wrong correction costs a
whole cycle, so we kept the rule that needs both, which was never wrong there. The worst run of the
kept design at ss, seed 145, holds two readings with level neighbours in its worst window (by the
local print above), each left at the midpoint, and reads 77.0 kHz with the face value as well.

## Results

`yt_model window` over the seeds given, one run an invocation, with the face value built at
ae40796 and the new detector at 978d6ca. Each figure is the worst 50 us window of a run, over
about 47000 windows after the lock flag; the columns give the worst, the 90th percentile and the
mean of those figures over the runs.

| Condition | N | Runs, face value | Worst | 90 % | Mean | Runs, new detector | Worst | 90 % | Mean |
|---|---|---|---|---|---|---|---|---|---|
| tt | 21.5 | 50 (101 to 150) | 81.5 kHz | 71.9 kHz | 62.3 kHz | 50 (101 to 150) | 64.9 kHz | 62.2 kHz | 56.7 kHz |
| tt | 23.0 | 100 (101 to 200) | 87.9 kHz | 68.9 kHz | 60.3 kHz | 200 (101 to 300) | 70.0 kHz | 60.9 kHz | 55.3 kHz |
| tt | 24.0 | 50 (101 to 150) | 95.0 kHz | 72.3 kHz | 62.8 kHz | 50 (101 to 150) | 70.4 kHz | 64.1 kHz | 56.8 kHz |
| ss | 21.5 | 50 (101 to 150) | 79.1 kHz | 75.2 kHz | 61.1 kHz | 50 (101 to 150) | 68.0 kHz | 62.2 kHz | 56.5 kHz |
| ss | 23.0 | 800 (101 to 900) | 109.4 kHz | 74.6 kHz | 64.0 kHz | 800 (101 to 900) | 80.6 kHz | 64.0 kHz | 57.4 kHz |
| ss | 24.0 | 50 (101 to 150) | 84.9 kHz | 72.1 kHz | 62.5 kHz | 50 (101 to 150) | 63.2 kHz | 62.3 kHz | 56.8 kHz |
| ff | 21.5 | 400 (101 to 500) | 103.4 kHz | 70.0 kHz | 61.2 kHz | 400 (101 to 500) | 76.4 kHz | 62.5 kHz | 56.6 kHz |
| ff | 23.0 | 50 (101 to 150) | 88.9 kHz | 71.0 kHz | 61.0 kHz | 50 (101 to 150) | 67.5 kHz | 60.6 kHz | 55.1 kHz |
| ff | 24.0 | 50 (101 to 150) | 87.9 kHz | 73.5 kHz | 62.2 kHz | 50 (101 to 150) | 78.4 kHz | 62.8 kHz | 57.0 kHz |
| ss, -40 C | 23.0 | 100 (101 to 200) | 94.6 kHz | 70.6 kHz | 60.3 kHz | 200 (101 to 300) | 70.9 kHz | 60.2 kHz | 54.9 kHz |
| ff, 85 C, 1.71 V | 21.5 | 100 (101 to 200) | 96.2 kHz | 75.1 kHz | 63.4 kHz | 200 (101 to 300) | 71.0 kHz | 64.0 kHz | 58.0 kHz |

The sweep worst of the new detector is 70.4 kHz at tt, 80.6 kHz at ss, 78.4 kHz at ff, 70.9 kHz at
ss and -40 C and 71.0 kHz at ff, 85 C and 1.71 V, inside the 85 kHz target at every condition. The
face value reached 95.0, 109.4, 103.4, 94.6 and 96.2 kHz over the same seeds or fewer, 11 of its 800
runs at ss and 23.0 above 85 kHz and 3 above 100 kHz (104.2, 109.4 and 102.5 kHz for seeds 357, 751
and 872). The new detector reads 55.5, 51.1 and 58.6 kHz for those seeds, and 60.3 kHz for seed 259
of ff at 21.5, where the face value read 103.4 kHz.

What is left of the tail is the ring's own noise, with a reading or two at the midpoint. The worst
run of the new detector, ss at 23.0 and seed 442, holds one reading with level neighbours in its
worst window (by the local print), a backward advance of 1.88 sextants that the face value had read
right. Its half cycle adds about 10 kHz to that window, and the face value reads 68.2 kHz for the
run.

At the CI seeds of the model bench (11 and 12 at 21.5, 23.0 and 24.0) the window error is 63.1 kHz
at tt, 62.5 kHz at ss and 62.7 kHz at ff, against 72.5, 76.1 and 70.2 kHz with the face value, and
63.2 and 58.7 kHz at the two crossings, against 66.3 and 72.3 kHz.

The flow bench (`signoff sim signoff/yamtick.toml flow`, run on one core) passes at 978d6ca. The
worst setup slack at ss, 100 C, 1.60 V is 0.914 ns, on the path from RATIO to the lock monitor, the
hold slack 0.095 ns at ff, with no route violations and no replay mismatch; logic power at tt is
1765.6 uW and the core area 120448 um2. The run of b547e40 had 1.13 ns on the same path
(`registers.md`), and we did not run the flow at ae40796.

## Lock time, supply steps and the logic bench

Lock time is unchanged. With the fitted noise (-111 to -110 dBc/Hz) `yt_model lock` over 5504, 5888
and 6144 with seeds 1 to 8 gives the same output line for line for the face value (ae40796) and the
new detector (978d6ca): 59.1 us at tt, 67.7 us at ss and 53.5 us at ff, each of the 24 runs held.
The supply command of the model bench (steps of 5 % on vdda and vddb and the ramp, seeds 21 and 22)
gives the same figures as well at tt, ss and ff, supply_step_held 1 at each. At that noise no
difference in these runs reaches the wrap point.

Real frequency steps are followed as before and further. From Acquire at band 18 of the ss tables
with fine codes 0, 100, 900 and 1023 (913.7 to 949.4 MHz) and RATIO stepped to 5952, both designs
give the same listing, cycle for cycle, and reach 930 MHz within 0.2 MHz by cycle 24 from below and
560 from above. A vdda step in Track larger than the specification's 5 % tests the running mean. At
ss, seeds 21 and 22:

| vdda step | Ring step | Face value | New detector |
|---|---|---|---|
| 171 mV | 16.5 MHz | 17.1 cycles slipped, relocked | 16.1 cycles slipped, relocked |
| 213 mV | 20.6 MHz | 3976 cycles slipped, locked at N + 1 | 39.6 cycles slipped, relocked |
| 256 mV | 24.8 MHz | 3994 cycles slipped, locked at N + 1 | 25.2 cycles slipped, relocked |
| 300 mV | 29.0 MHz | 4008 cycles slipped, locked at N + 1 | 4000 cycles slipped, supply_step_held 0 |

The face value wraps a ring 20 MHz off to the other side and the loop settles a whole N away with
the lock flag high, the `track_integer_slip` case of `signoff/pending`. With the running mean the
detector reads such a step on the side it came from up to about 25 MHz.

The logic bench (`signoff sim signoff/yamtick.toml logic`) passes at commit 978d6ca: 85 cases, no
failure, the two listed misses, and the Icarus testbenches without failure. `make model-tests` passes
(73 and 40 tests).

## Commands

The tables are those of the model bench, `signoff sim signoff/yamtick.toml model --corner C`, at
commit ae40796 for tt, ss and ff, and with `--at temp=-40` at ss and `--at temp=85 --at vdd=1.71` at
ff; each folder holds bands.txt and model_options.txt. In that folder, with PN and FC the
`--pn-dbc` and `--flicker-corner` of model_options.txt and the rest of its options as OPTIONS:

    W = max(PN, -85), F = FC * 10^((PN - W) / 10), printed with %.10g as benches/model.sh does
    yt_model window bands.txt OPTIONS --pn-dbc W --flicker-corner F --ratios R --seeds S \
        --lock-us 1000 --window-us 50
    yt_model lock bands.txt OPTIONS --pn-dbc PN --flicker-corner FC --ratios 5504,5888,6144 \
        --seeds 1,2,3,4,5,6,7,8 --run-us 300
    yt_model supply bands.txt OPTIONS --pn-dbc PN --flicker-corner FC --pvt-ref TRIM --ratios 5888 \
        --seeds 21,22 --step-mv STEP --rise-us 1 --hold-us 100 --range-mv RANGE
    yt_model step bands.txt OPTIONS --pn-dbc PN --flicker-corner FC --pvt-ref 5 --ratios 5888 \
        --band 18 --fine FINE --write-cycle 4 --to 5952 --cycles 3000 --out step.txt

TRIM is the bench's pvt_code (5 at ss), and STEP and RANGE are 5 % of the corner's supply, with STEP
raised for the larger vdda steps at ss. The face value is `yt_model` built at ae40796 and the new
detector the one built at 978d6ca. Seeds 101 to 300 at ss and 23.0 and at ff and 21.5, and 101 to
200 at tt and 23.0, ran on the build of c5d22bf, which has the same logic and gave the same figures
on every seed that both ran.
