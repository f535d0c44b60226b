# Probe time-out just under 68/3 of the reference

## Fault

A band-search or trim probe sums the ring advance over four usable count pairs within `PROBE_LIMIT`
(256 cycles). A sample is usable when its sextant lies 1 to 4 sextants after the counter edge, and
not in the first two of them when the Gray low bits read 00, where the upper bits may still ripple.
Near 68/3 of the reference (906.67 MHz) the ring advances 136 sextants a cycle, 16 more than a
multiple of the 24 sextants of the Gray pair's cycle. The samples then repeat every three cycles at
three points 8 sextants apart, and their count low bits repeat with them. Taking the count as
stepping exactly at the edge, no pair of consecutive samples is usable while the phase lies in a
band 2 sextants wide, a quarter of the positions. The same count over every ratio with a denominator
up to 16 in 21.5 to 24.0 finds such bands at the integers and half-integers (they are wider there),
at 68/3, and narrower ones at 21.6, 22.4, 23.2 and 164/7. The other thirds (65/3, 67/3, 70/3 and
71/3) have none.

A probe a little under 68/3 slides slowly down through that band. After 32 cycles without a usable
pair the phase nudge raised the fine code by 16 LSB, which takes the ring just over 68/3, until the
first usable pair came. That pair and the next three cycles are skipped as taken under the nudge,
and with the code back at mid-scale the phase slid down into the band again. The probe never
collected its four pairs in 256 cycles, so it timed out and the search ended as failed with nothing
to retry it. The same holds a little under an integer ratio. A probe a little over such a ratio is
not caught, since the nudge then pushes the phase the way it already slides.

On the hand-made even table the PVT step keeps trim 2, and the band 16 probe at mid-scale runs at
906.33 MHz, 0.34 MHz under 68/3. With the counter at 2.5 and 4.0 sextants and sharp samplers, as in
`model/tests/run.sh`, `yt_model lock` over seeds 1 to 30 at 21.5, 23.0 and 24.0 failed to lock in 30
of 90 runs without noise (every run at 23.0), 9 of 90 at -120 dBc/Hz and 3 of 90 at -100 dBc/Hz, all
on that probe.

## Failing cases

The logic bench's fixed sampler aperture of 134 ps is 0.73 of a sextant at 906 MHz, so most samples
near a sextant edge resolve by a coin, and that breaks the pattern. The logic bench therefore gained
an `aperture_ps` key, and five cases were added as listed misses before the fix:

| Case | Probe | Samplers, noise |
|---|---|---|
| `probe_third_sharp` | band 16, trim 2, even table, 906.33 MHz | sharp, none |
| `probe_third_aperture` | the same | 50 ps, none |
| `probe_third_noise` | the same | sharp, -100 dBc/Hz, seed 6 |
| `probe_integer_24` | band 14, trim 3, even table 6.3 MHz up, 959.67 MHz | 134 ps, none |
| `probe_integer_22` | band 12, trim 3, tt table 1.012 times fast, 879.62 MHz | sharp, none |

The 50 ps aperture is that of the model bench at tt. Each case ended in the failed-search flag on
the present logic.

## Fix

A probe now keeps a raised nudge to its end (`keep` on `yt_phase_nudge`), and a further 32 cycles
without a usable pair raise the code by another 16 LSB. The offset code makes the phase slide
steadily at the difference between the raised frequency and the repeating ratio, so it crosses the
unreadable band well within the probe's limit. The band search counts the pairs taken at the raised
code and skips those of the three cycles after each step, as it did after a nudge. The integer check
keeps the nudge that ends at the first usable pair.

The second step is needed. With one kept step, the even table 5.35 MHz down at 23.0 put the band 8
probe at 799.46 MHz, the offset took it to 800.07 MHz, just over 20 times the reference, and the
probe timed out there. Swapping the offset's sign instead of adding a step failed on the even table
4.75 MHz down, whose band 8 probe sits at 799.97 MHz, because 32 cycles of either offset move the
phase less than the 4 sextants that are unreadable at an integer ratio, and the phase swung back and
forth inside them.

The offset raises the probe's reading by at most 32 LSB, under 1.6 MHz with the fine steps of 24 to
49 kHz in the fitted tt, ss and ff tables (3.2 MHz at the 100 kHz fine-step limit). That is below
the probe's 1.7 MHz resolution and small against the 12 to 19 MHz overlap of adjacent bands' fine
ranges, so it can tip the choice only between two bands that both cover the target. At band 0 a
probe up to 32 LSB slow can read as fast and end the search as failed, for a target less than 1.6
MHz above band 0's mid-scale.

## Results

All figures come from the logic bench with its fixed figures (134 ps, 97.8 ps sampler delay, counter
at 2.9 and 4.5 sextants, a start-up of 2 us with a 0.5 us time constant, -100 dBc/Hz) unless a case
sets its own. The model tests' sweep takes their own figures.

| Run | Before | After |
|---|---|---|
| `signoff sim signoff/yamtick.toml logic` | 72 cases, 0 failures, 1 listed miss | 77 cases, 0 failures, 1 listed miss |
| Icarus reset test, search testbench | 0 unknowns, 33 cases, 0 failures, 1 listed miss | the same |
| `make model-tests` | 27 passed, 2 listed misses | 29 passed, 0 listed misses |
| `yt_model lock` sweep on the even table above, 270 runs | 42 without lock | 0 without lock, slowest lock 59.95 us |

The 72 earlier cases of the logic bench give the same line with and without the fix, codes, final
errors and lock times alike, since none of their probes was nudged. The corner-table lock times are
therefore unchanged: 48.8, 55.5 and 54.7 us at tt, 58.7, 64.4 and 59.3 us at ss, and 52.5, 54.4 and
59.6 us at ff for 21.5, 23.0 and 24.0, and 39.4 to 77.3 us for the fast, slow and PVT-edge cases.
The new cases lock in 57.6 to 62.3 us. In the search testbench one case nudged a probe, the table
drifting down 30 MHz, and it locks at 286.6 us against 283.7 us.

Generated cases, run once on each logic, look for the trap elsewhere. Sharp means no aperture, and
the words near the ratios lie within a few steps of 68/3, the other thirds, 21.6, 22.4, 23.2 and
164/7.

| Cases | Runs | Failures before | Failures after |
|---|---|---|---|
| even table shifted -20 to 20 MHz in 0.05 MHz steps, tt table scaled 0.95 to 1.05 in 0.001 steps, at 21.5, 23.0 and 24.0, noiseless, 134 ps and sharp | 5412 | 12 | 2 |
| the same in 0.1 MHz and 0.002 steps, at the default noise, 50 ps on the even table and sharp on the tt table | 1356 | 0 | 0 |
| cold starts at tt, ss and ff at words near the ratios, sharp or 134 ps, with and without noise | 588 | 70 | 0 |
| preset starts in Acquire at words near the ratios, six or eight start phases | 890 | 135 | 135 |

Before the fix every failure of the cold starts was the same ff trim-walk probe, sharp and
noiseless, of band 15 at trim 2 at 879.58 MHz, 0.42 MHz under 22 times the reference. The two
failures left in the first row (tt table 0.998 times at 23.0 and 1.016 times at 24.0) are not this
fault and fail alike before the fix. Both end in Acquire at fine code 1023, about 33 MHz fast, since
nothing there ends a run at the rail. In the one traced, at 23.0, the search kept band 15 at 935.2
MHz over band 14 at 916.2 MHz, and acquisition drove the code up from there. We have not traced them
further. The preset failures are the same runs before and after. In the three traced, the preset put
the target at fine code 0 or 1023 of its band, and the loop ran the code to a rail while the ring
started up. Acquisition now leaves such a rail for a search from the present band, and the logic
bench holds preset starts at both fine-range ends (`every-mode-ends.md`).

## Integer check

With the check offset of 8 LSB (about 0.33 MHz on the tt table) the check runs at 68/3 for RATIO
near 5800. From a preset into Acquire on the tt table, sharp and noiseless, at six start phases,
every run at RATIO 5790 to 5806 locked in 14.9 to 17.4 us, before and after the fix alike, and so
did the cold starts at those words after it. These runs show no hole in the check. It counts the
pairs taken under its nudge, and it needs 16 passing pairs within 512 cycles rather than four clean
ones in a probe. The other thirds have no unreadable band, and their cold starts lock after the fix.
