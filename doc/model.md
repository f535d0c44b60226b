# Loop model

The loop model is a C++17 event-driven simulator (`model/`) built around the logic as Verilator
compiles it from `rtl/`. The logic is clocked on every reference edge exactly as on the chip, and
everything analog between two edges is reduced to the ring phase, which is integrated from the
frequency that the DAC codes, the start-up state, the supply and the noise source give. Two
programs use it: `yt_model` for the model bench (lock time and window error at a corner) and
`yt_logic_bench` for the self-checking logic bench.

## Equations

Within each reference period the events are the logic's clock edge, the DAC taking the new codes
(2 ns later) and the samplers' hold instant (the sampler delay after the edge). Between events the
phase in ring cycles advances by the integral of f. With the DAC's measured step responses
(`--dac-fine-small`, `--dac-fine-large`, `--dac-coarse`, `--dac-trim`, from `benches/dac_response.sh`,
`notes/dac-response.md`) each code change reaches the ring as that response, the fine one
interpolated between the small and the large step by its size, and the responses of successive
changes add; without them a code change is a step and f is constant between events.

| Part | Model |
|---|---|
| Ring against code | f(band, fine) = f_low(band) + (f_high(band) − f_low(band))·fine/1023, from a table of both fine ends of every band |
| PVT trim | a table for each trim code, or one table at the reference code r that trim code p scales by g^(p − r) |
| Band table at a corner | f(I) interpolated in log f against log I through six ring points, applied to the DAC current at both fine ends of every band |
| Start-up | I/I₀ against time from bias_en as measured on transistors (`--start-wave`), held at its last value after the table's end, or else no current until `start-delay` after bias_en and then 1 − exp(−t/τ); f follows (I/I₀)^β with β from the fit |
| Supply | f·(1 + k·ΔV), with k and ΔV given |
| Phase noise | white FM and flicker FM, constant over one reference period |
| Samplers | state = sextant of the phase at the hold instant. A tap edge within half the aperture of it resolves either way, by a seeded coin |
| Counter | counts entries into sextant `counter-edge`. The Gray pair reads the new count `count-delay` sextants after the edge, and bits 2, 3 and 4 take it in turn until `ripple-end` |

The logic sees the sample of the previous edge, as the retiming flip-flops give it.

The ring table has rows "band fine freq_hz" at one trim code, or rows "pvt band fine freq_hz" with a
table for each of the eight trim codes. The model bench takes the band-end DC currents at the trim
that the sequencer chooses for 23.0, scales them to every other code by band 15's DC current at
that code (the trim moves every cell's gate alike through vbp), and reads each through the ring's
f(I). That fit takes the six ring points of the chosen code and band 15 at mid-scale at every code
up to one past the chosen one, which covers each code that the model's walk visits. In a table with trim codes every band end must rise from one code to the next. A table
without them is taken at the reference code r (`--pvt-ref`, default 4), and each code above it
multiplies every frequency by g (`--pvt-gain`, default 1.083, a 12 % step in current with f going as
I^0.7). A trim change reaches the ring with the other codes, 2 ns after the edge, since the model
takes every code change as a step. Runs that start from a preset take the trim code r.

White FM of level L at 10 MHz has the one-sided density S = 2·10^(L/10)·(10 MHz)² in Hz²/Hz, so
-100 dBc/Hz is 2·10⁴ Hz²/Hz and the mean frequency over a window τ has an rms of √(S/2τ), 31.6 kHz
over 10 µs when the loop is open. Flicker FM with its 1/f³ corner at f_c has the density S·f_c/f.
We make it from Ornstein-Uhlenbeck processes with corners two to a decade from 100 Hz to 10 MHz,
each of variance S·f_c·ln √10, which sum to a 1/f density between those corners.

## Figures

Lock time is the end of the first 10 µs window (sliding by one reference period) after which every
window up to the end of the run has its mean frequency within 100 kHz of the target, and the run
must go on for at least 100 µs past it. A run that does not get there reports its own length. The
model bench runs 300 µs from reset for each ratio and seed and prints the worst.

The window error is the largest mean error of any 50 µs window (sliding by one reference period)
that starts after the lock flag first rises, over at least 1 ms, with the noise raised to
-85 dBc/Hz at 10 MHz where the fitted noise is lower.

At that noise the ring's phase moves about 0.54 sextant rms in one reference period, and about one
sampled difference in 10⁴ lands on the detector's wrap point at ±3 sextants. The window error of a
run turns largely on how the logic takes those few differences (`registers.md`, Phase detector), so
the figure of two seeds a ratio is one draw from a distribution, which the long sweeps of
`notes/detector-wraps.md` measure.

For the comparison with transistors on a ratio step, `yt_model step` starts in Acquire at given
codes with the ring running, writes RATIO at a given cycle and lists the fine code and the ring
frequency over the period after every update. The loop bench runs it at every corner against its
ratio-step run of the whole IP on transistors, which starts in Acquire at the codes found for
RATIO 5888, writes 5952 through the logic's register port on reference cycle 4 and runs 40 cycles
past the write. The model takes the same codes and a band table fitted in the same bench run, from
its nine ring points and the DAC currents at both fine ends of every band. The three bands of the
ring points take their measured vring for those currents and the others the start estimate, which
moves only bands that the step never reaches. The aperture is measured on the first two ref edges
of the transistor run. The cosimulated logic sees its reset input high on its first ref edge,
one edge earlier than the model's logic, so the model writes one cycle later and both count the
same cycles between reset and write.

`tools/stepcompare` measures the transistor ring over every reference period after the write and
compares it with the model's ring in the same period. Periods in which either loop's fine code
changes are left out, and the periods of DAC settling after them are kept. `step_dev_pct` is the
largest difference between the two frequencies, as a percentage of the 10 MHz frequency step, and
the final fine code and frequency of both loops are printed with it. The earlier figure, taken only
in the period after each update strobe, is kept as `step_update_dev_pct`. The model runs one cycle
longer than the transistors, so that a code change in its last period shows. The ring points behind
the band table run with the counter off and the ratio step runs with it on, so the loop bench
measures the counter-on shift at the found code (`count_shift_ppm`) and passes it to the model
step. At the start code the fitted table can lie up to 0.9 MHz from the transistors' first
period, which moves the model's acquisition by up to 16 codes (`notes/step-comparison.md`).

Every run of `yt_model lock` and `yt_model window` is also judged on how it ends. `unended_runs`
counts the runs whose last period is in neither Track with the lock flag nor Failed, and `slips`
the changes from Track to Acquire with no RATIO write, which the logic makes only when its integer
check in Track calls a whole-cycle slip. A slip is false when the ring's mean frequency over the
176 periods before it, the longest check, lay within half the reference of the target, and
`false_slips` counts those. The window command also prints `track_count_duty_pct`, the share of
periods in Track, from the lock flag's first rise, with the counter enabled. The counter-on shift
(`--count-shift-ppm`) applies in those periods as in every other, so the lock-time and window
figures include the check's cost. `--ring-step MHZ@US` adds a step to the ring frequency at a time,
for a slip in Track.

For the tracking loop's response, `yt_model phase-step` starts in Track at given codes, shifts the
ring phase by a given number of sextants and lists the phase error against the ideal phase every
microsecond. It prints the part of the step still left 1, 2, 3, 5 and 10 us after it.

## Logic bench

`yt_logic_bench` runs the cases of `tests/cases/logic/cases.txt`, 133 at this revision. Each case
starts from reset or from a preset on its own band table, with its ratio, RATIO writes, drift and
noise, and is judged against its expectation, a lock at the end or a failed search with the lock
flag never high, and against the checks for a false lock, a second PVT step and a search after lock
that `yt_logic_bench --help` lists. `benches/logic.sh` runs it with fixed sampler, counter and
start-up figures, then the two Icarus testbenches of `doc/registers.md`. The row `logic_bench`
judges `failures`.

A case that is known to fail stays in the file as a listed miss, marked `miss=1`, with its reason in
a comment above it. Its failure is printed as `miss` and counted under `listed_misses`, not under
`failures`, and the bench prints the names of the listed misses. A listed case that passes counts as
a failure, so the list has to be pruned when a case is fixed. No row judges `listed_misses`, but
`signoff` prints it with the other figures. The Icarus search testbench treats its own listed
misses the same way and prints `search_listed_misses` apart from `search_failures`.

At this revision the logic bench has three listed misses and the testbench none. The first is the
RATIO step from 23.0 to 23.25 and back after a lock from reset. The search locks 23.0 at trim 3,
band 14, and 23.25 ends above the middle range of 128 to 895, where tracking hops to band 15. The
write back to 23.0 then predicts fine 89, below the middle range, so the sequencer restarts the
search, as the logic is designed to, and the check that the step makes no probe fails. The same
step taken from a preset into Acquire at trim 4 passes. The second is a drift past band 0, whose
hop from band 4 to band 3 at trim 3 lands 24 codes off and puts the 1 us mean near the 1 MHz
false-lock limit for a microsecond (`notes/track-band-hop.md`). Over seeds 1 to 12 it fails in 6
before the integer check in Track and in 5 with it, and the case's own seed now reads 1.02 MHz off
(`notes/every-mode-ends.md`). The third is a generated table whose band 15 at trim 2 runs 16 MHz
under the counter's 1.28 GHz wrap, where the walk's reading turns on the ring's phase against the
count step and the failed search ends at trim 2 instead of 0 (`notes/counter-edge-drawn-block.md`).
In the testbench the step to 23.25 hops and passes.

Forty-eight cases cover every mode's end (`notes/every-mode-ends.md`). Four are the generated cold
starts that once ended at a rail in Acquire, 37 start in Acquire in the band that holds the target
nearest an end of its fine range (`preset_end=low` or `high`) on every corner's table, and seven
step the ring by 30 MHz in Track (`ring_step`), which must drop the lock flag and lock again at N.
For a ring step the false-lock check rests from the step until the lock flag next falls, for at
most 210 us, two intervals of the integer check and its own length.

Five cases hold a probe just under a ratio at which the sampled phase repeats every few cycles
(`notes/probe-third-ratio.md`). Three run on the hand-made even table, where the band 16 probe at
trim 2 lies 0.34 MHz under 68/3 of the reference, with sharp samplers, with a 50 ps aperture, and
with sharp samplers at the default noise. The other two lie 0.33 MHz under 24 and 0.38 MHz under 22
times the reference. A case may set its own sampler aperture with `aperture_ps`, because the bench's
134 ps turns most samples near a sextant edge into coin flips, which hides the first three.

## Parameters and their sources

The ring and DAC are measured at every corner, and so are the samplers, the start-up, the supply
sensitivity and the phase noise. The start-up run (`benches/startup.sh`) starts bias and DAC from
discharged nodes into a behavioural ring load, I = a (vring - vt)^b, that the bench fits to the
vring and DAC current of its own ring points (`yt_ring_load_fit`), after a supply ramp of 1 us and
one of 100 us, each followed by a CONTROL write that drops both enables for 5 us. The model's DAC
current follows the measured current of the start with the largest error after SETTLE_CYCLES
(`startup_wave.txt`, from its en_bias), so a late step in the DAC reaches the lock time and window
rows (`notes/dac-divider-bias-start.md`). A bias
that never starts ends the bench with the run length as both lock times, and when none of the
12 lock runs (seeds 1 to 4 at each ratio) holds a lock the bench ends before the window and supply
runs, which are judged from the lock flag, so those rows get no figure and fail. The bench runs the
lock time a second time over seeds 1 to 60 at each ratio for the row `lock_time_seeds`. The counter timing
comes from a short run of the oscillator, counter and buffer fed the ring's current at 920 MHz
(`yt_counter_timing`, `notes/counter-edge-drawn-block.md`): the model's counter is clocked on
entry into the sextant before the measured step's, with the count delay and ripple end after it.

| Parameter | tt | ss | ff | Source |
|---|---|---|---|---|
| Sampler aperture | measured | measured | measured | whole IP, one ref edge, in the model bench (the loop bench's step comparison takes it from its ratio-step run) |
| Sampler delay | measured | measured | measured | the samplers' tracking lag in the same run (`yt_hold_lag_ps`, the loop bench's from its ratio-step run) |
| Band table | measured | measured | measured | six ring points of the whole IP from band 0 to band 31 and the DAC's DC current at both fine ends of every band, in the model bench, through the fitted f(I); the loop bench fits its own around its found code |
| DAC step responses | measured | measured | measured | `benches/dac_response.sh` at the supply point's code into the fitted ring load: a fine step of 4 LSB and one of 222, a band step (with the filter bypass's error) and a trim step, in the model bench and at the found code in the loop bench |
| Start-up | measured | measured | measured | `benches/startup.sh` into the fitted ring load, in the model bench |
| Supply sensitivity | measured | measured | measured | ring points at the bench's own point nearest 920 MHz at the chosen trim, with vdda and then vddb 5 % high |
| Counter-on shift | measured | measured | measured | the same point with the counter on |
| Counter edge, count delay, ripple end | measured | measured | measured | the counter timing run at 920 MHz in the model bench (`counter_count_step`, `counter_ripple_end`), and at the target in the loop bench for its step comparison |
| Phase noise | measured | measured | measured | the pn bench's ISF and `.noise` estimate, run inside the model bench |
| PVT trim | measured | measured | measured | DC currents of bias and DAC at band 15 fine 512 at every trim, and ring points of the whole IP there from trim 0 to one past the chosen one, in the model bench; the logic bench's tables take g = 1.083 and r = 4 |

The supply figures are printed as `vdda_ppm_per_mv`, `vddb_ppm_per_mv` and the pushing of a 5 %
step in MHz (`vdda_push_mhz`, `vddb_push_mhz`), and the counter's as `count_shift_ppm`. By hand, with
the model bench's ring-point deck on the netlists that the model bench wrote in the `.ci/run` of
commit 115e581 (the commit of the hand runs themselves is not recorded), they were:

| Corner | Point | vdda | vddb | 5 % step, vdda | 5 % step, vddb | Counter on |
|---|---|---|---|---|---|---|
| tt | band 15 fine 512, trim 4, 934.78 MHz | 141.9 ppm/mV | -16.2 ppm/mV | 11.94 MHz | -1.37 MHz | 152 ppm |
| ss | band 18 fine 512, trim 5, 933.23 MHz | 153.7 ppm/mV | -18.5 ppm/mV | 12.26 MHz | -1.48 MHz | 186 ppm |
| ff | band 12 fine 512, trim 2, 897.68 MHz | 541.3 ppm/mV | -16.7 ppm/mV | 45.92 MHz | -1.42 MHz | 32 ppm |

At ff a 94.5 mV vdda step raises vring by 14 mV and the ring by 5.1 %, almost four times the
pushing at tt. The same point run to 51 ns gave 943.69 MHz over its last 10 ns against 943.60 MHz
over 16 to 26 ns, so the figure is the settled shift and not a start-up transient (a hand run on
the same netlists). The counter figures at ss and ff come from the held enable of
`notes/count-point-op.md`, and the one at tt from the enable high at the operating point,
which the held enable matches within 0.2 ppm.

The model bench passes them as `--vdda-ppm-mv`, `--vddb-ppm-mv` and `--count-shift-ppm` to every
model run, and runs `yt_model supply` after the window runs with the noise fitted at the corner,
steps and ramps of 5 % of the corner's supply, at the chosen trim.

## Tests

`make model-tests` runs `model/tests/model_tests.cpp` and `model/tests/run.sh`. The known answers
are: a noiseless ring at 23.5 reference periods gives a sampled advance of exactly 3 sextants every
period and at 23.2 a mean advance of 1.2; the counter advances by 23 at N = 23 and reads its upper
bits stale inside the ripple window; a band table and code give the interpolated frequency; a power
law passes the f(I) fit exactly; white FM at -100 and -90 dBc/Hz gives an Allan deviation of
100 kHz and 316 kHz at 1 µs; flicker FM gives √(2 ln 2·h); and lock time and window error come out
right on hand-made cycle counts, with the worse excursion first and last. A phase shift of 1.5
sextants moves the sampled sextant by one, and a phase step of 2 sextants in Track is mostly left
after 1 us and gone after 3 us. One table scaled by 1.083 a trim code gives 1.083² times its
frequency two codes above the reference and 1.083⁻³ three below, and a table for each code gives
that code's own frequency with no factor. In the PVT step on the even table band 15 runs at 893.54
MHz at code 2 and 967.70 MHz at code 3, and on the hand-made table with a band table for each code at
928.02 MHz at code 3, where the logic bench's case locks. Missing, garbled and inconsistent band
tables and ring points, a table that lacks a trim code or whose band ends do not rise with the code,
a negative trim gain, and a phase step outside the detector's range, must fail. In the logic bench
a listed case that fails counts as a listed miss and one that passes as a failure.

`run.sh` keeps listed misses as the logic bench does. It prints them as `miss` with their reason and
counts them apart, and they do not fail the run, but a listed test that passes does. No known answer
is listed at this revision. A loop on the even table, with the counter placed as the counter timing
run at tt places it (step 4.55, stale reads to 6.02 sextants), must
lock at 21.5, 23.0 and 24.0 within 80 µs, once without noise and once with white FM of -120 dBc/Hz
at 10 MHz. Both tests were listed misses before the probe kept its nudge offset. The PVT step keeps
trim 2, where the search's probe of band 16 runs at 906.3 MHz, near 68/3 of the reference, and that
probe timed out. Over seeds 1 to 30 at the three ratios it did so at 23.0 in every run without noise
(30 of 90), and in 9 of 90 runs at -120 dBc/Hz and 3 of 90 at -100 dBc/Hz. With the kept offset all
270 runs lock, the slowest at 59.95 µs. On the same table and counter, a ring step of 25 MHz at 120 µs must
leave each of the three runs with exactly one slip, none of them false, every run ended and a lock
that holds, reached between 120 and 300 µs; `--ring-step` without its time must fail.
