# Measurement tools

These are small C++17 programs that the benches run on waveforms written by ngspice `wrdata` (with `set wr_singlescale` and `set wr_vecnames`) and on the tables that the benches write. Each prints its results as `name = number` lines on stdout and nothing else. On a missing or garbled input, a missing column, time that does not increase, or a window with too few points, edges or reference periods, it prints one line naming the file and the problem on stderr and exits with 1 (2 for a wrong command line). Every tool explains its options and results with `--help`.

## Building and testing

The tools need g++ and FFTW3 (Debian package `libfftw3-dev`).

```
make -C tools                 # binaries in build/tools
make -C tools BUILD=/some/dir # elsewhere
make -C tools test            # build, then tests/run.sh
```

The tests build `make_waves`, which writes synthetic waveforms with known answers into `build/tools/test_work`. The small hand-made tables and broken files that they also read are kept in the project's `tests/cases/tools`. The test script prints one line per case and ends with `N passed, N failed`.

## Tools

| Tool | Example | Results |
|---|---|---|
| `edges` | `edges tran.txt --col v(lo) --level 0.9 --from 2e-6 --out lo_edges.txt` | `edges`, `freq_hz`, `t_first_s`, `t_last_s` |
| `edges` (ring) | `edges tran.txt --ring v(xosc.a),v(xosc.b),v(xosc.c) --level 0.75 --ref ref_edges.txt --out steps.txt` | `intervals`, `ring_steps_min`, `ring_steps_max`, `ring_steps_mean`, `invalid_states` |
| `edges` (duty) | `edges tran.txt --duty --col v(lo) --half-of v(vddb) --from 41e-9 --to 191e-9` | `cycles`, `duty_pct`, `duty_min_pct`, `duty_max_pct`, `freq_hz` |
| `spur` | `spur tran.txt --col v(lo) --from 2e-6 --to 4e-6 --fmin 700e6 --fmax 1.2e9` | `carrier_hz`, `carrier_dbfs`, `spur_upper_dbc`, `spur_lower_dbc`, `ref_spur_dbc`, `ref_periods`, `bin_hz` |
| `power` | `power tran.txt --pair v(vdda),i(vdda) --pair v(vddb),i(vddb) --deliver --from 2e-6` | `power_w_0`, `power_w_1`, ..., `power_w_total` |
| `ringfit bands` | `ringfit bands bands.txt --steps fine_sweep.txt` | `f_low_mhz`, `f_high_mhz`, `band_overlap_pct`, `band_overlap_band`, `gain_max_hz_per_a`, `gain_max_band`, `fine_codes`, `fine_step_min_na`, `fine_step_max_na`, `fine_step_khz` |
| `ringfit find` | `ringfit find bands.txt --target 921.25e6` | `band`, `fine`, `f_est_mhz` |
| `ringfit fit` | `ringfit fit ring_points.txt --out ring --check held_out.txt` | `fit_points`, `kvco_hz_per_v`, `fit_rms_err_pct`, `beta`, with `--check` also `check_points`, `check_err_pct`, `check_vring_err_mv`, and the files `ring.osc` and `ring.load` |
| `ringfit apply` | `ringfit apply ring_points.txt --currents band_currents.txt --out bands.txt` | `rows`, and the band table `bands.txt` |
| `isf kicks` | `isf kicks isf.wave --ref v(xref.xosc.n1) --kicked v(xkick.xosc.n1) --kicks kicks.txt --out isf.txt` | `kicks`, `freq_hz`, `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc`, `isf_max_rad_per_fc`, `isf_min_rad_per_fc`, `tail_ratio`, `tail_pct`, `supply_rad_per_fc`, `linearity_error_pct`, and the file `isf.txt` |
| `isf sample` | `isf sample point.wave --ref v(xp.xosc.n1) --cols v(xp.xosc.n1),v(vring) --points 24 --lag v(xp.xosc.n2) --out bias_points.txt` | `period_s`, `swing_v`, `lag_1`, ... |
| `isf noise` | `isf noise --isf isf.txt --points noise_points.txt --sense n1:0 --sense vring:supply --gain 7.8e12 --supply dac.raw --fm 1e7 --fit-low 1e6 --out pn_parts.txt` | `pn_100k_dbc`, `pn_1m_dbc`, ... (the total at each analysed offset), `ring_white_dbc`, `ring_flicker_dbc`, `supply_dbc`, `white_dbc_at_1mhz`, `flicker_corner_hz`, with `--qmax` `gamma_rms`, `gamma_dc` |
| `cycles` | `cycles tran.txt --ref instants.txt --ref-end aperture_ends.txt --ring v(xosc.sample3),v(xosc.sample2),v(xosc.sample1) --state v(state2),v(state1),v(state0) --level 0.9 --delay 10e-9 --fine v(pfine9),...,v(pfine0) --target up --preset 500 --out cycles.txt` | `cycles`, `count_errors`, `invalid_samples`, `dropped_instants`, `sextants_sampled`, with `--ref-end` also `aperture_ps`, `count_mismatches`, `in_flight_samples` and `wrong_samples`, with `--hold` `tracking_lag_ps` and `tracking_lag_pairs`, with `--fine` `first_correction_lsb`, `correction_sign`, `correction_instant`, and with `--count` `count_samples`, `count_edge`, `count_edge_split`, `stale_samples`, `ripple_last`, `ripple_window`, `count_misreads`, `count_step`, `count_step_low`, `count_step_high`, `count_step_misfits`, `stale_reads`, `ripple_end` |
| `dacsteps` | `dacsteps dac_codes.txt --codes 1024 --unit 32` | `fine_codes`, `fine_lsb_na`, `fine_range_ua`, `fine_step_min_na`, `fine_step_min_code`, `fine_step_max_na`, `carries`, `carry_step_min_lsb`, `carry_step_min_code`, `carry_step_max_lsb` |
| `dacbasis codes` | `dacbasis codes --codes 1024 --unit 32` | the basis codes, one a line |
| `dacbasis table` | `dacbasis table dac_points.txt --out dac_codes.txt --limit 0.1` | `basis_codes`, `check_codes`, `share_all`, `share_drift`, `basis_check_err_lsb`, `basis_check_err_code`, and the table `dac_codes.txt` |
| `settle` | `settle startup.wave --col v(vbp) --target 0.7216 --tol 0.002 --from 3e-6 --to 203e-6` | `settle_s`, `settle_final`, `settle_error_pct` |
| `settle` (worst) | `settle startup.wave --col i(vring_sense) --target 98.3e-6 --worst-from 18e-6 --to 203e-6` | `worst_error_pct`, `worst_at_s` |
| `stepsettle` | `stepsettle up_edges.txt --step 26e-9 --start 907.7e6 --final 917.5e6 --tol 0.05 --cycles 8` | `step_hz`, `windows_after`, `overshoot_pct`, `settle_s` |
| `dacresponse` | `dacresponse --fast large_fast.wave --slow large_slow.wave --col i(vring_sense) --start 2.13e-9 --final 98.1e-6 --step 222 --run TEXT --fit-from 10e-6 --out dac_response_large.txt` | `step_na`, `x_before_a`, `final_a`, `settle_s`, `overshoot_pct`, `wrong_way_pct`, `remaining_end`, `end_s`, `tail_tau_s`, `tail_fit_rms`, with `--at` `remaining_at`, with `--bypass` `bypass_open_s`, `bypass_peak_s`, `bypass_error_na`, `bypass_error_frac`, `bypass_decay_s`, and the table |
| `stepcompare` | `stepcompare step.wave --lo v(lo) --ref v(ref) --update v(pupdate) --fine v(pfine9),...,v(pfine0) --level 0.9 --write-after 87.5e-9 --model model_step.txt --step-hz 10e6` | `step_dev_pct`, `step_worst_cycle`, `step_periods`, `step_skipped_periods`, `step_update_dev_pct`, `step_updates`, `step_model_updates`, `step_unmatched_updates`, `step_final_code`, `step_final_mhz`, `model_final_code`, `model_final_mhz` |
| `sweepstats` | `sweepstats runs --figure window_err_khz --ratios 5504,5888 --seeds 201,202 --limit 100 --by-ratio by_ratio.txt` | `runs`, `judged_runs`, `unheld_runs`, `worst`, `worst_ratio`, `worst_seed`, `p99`, `mean`, with `--limit` `over_limit_runs`, and the sum of every `*_runs` and `false_slips` figure of the runs |

The ring mode of `edges` counts the crossings of the three ring nodes in either direction between consecutive reference edges, so a locked ring at N = 23 gives 138 in every interval. The reference edges come from an ordinary `edges --out` run on the ref node.

`cycles` checks the sampled state against the ring. For each interval between sampling instants it compares the advance of the sextant index read from the state bits at instant + `--delay` (100, 110, 010, 011, 001, 101 as 0 to 5) with the tap crossings counted as in the ring mode of `edges`, modulo 6. An invalid sample (000 or 111) makes both of its intervals count errors. Instants whose read time lies past the end of the data are dropped and counted.

Each sampler is a transmission gate that turns off over a window: its NMOS as refn falls and its PMOS as refp rises. A tap edge inside that window is caught mid-swing and may resolve either way, which the loop takes as one quantisation step, so `--ref-end` lists the window ends, one per instant, each after its instant and before the next. `--ref` and `--ref-end` each take a comma-separated list of files, one time per instant in every file; the instant is the earliest of them (the first gate leaving its rail) and the end the latest (the last gate at the other rail). `aperture_ps` is the widest window over the instants read, and `sextants_sampled` counts the distinct valid sextants, so a run whose ring phase slides shows that it met all six. A sample is then in flight when a tap crossing lies between its instant and its end, and an interval is a count error only when a sample is invalid or the difference between sampled advance and ring count, taken modulo 6 into -3 to 2, exceeds the number of in-flight samples at its ends. With `--ref-end` each state bit is also checked against its own tap, the i-th column of `--ring` being the tap sampled into the i-th column of `--state`. A bit whose tap has no crossing inside the sample's window must equal that tap's level at the instant, and only the bit of a tap with an edge in flight may read either way, so a sample that fails this is wrong and both of its intervals are count errors. This matters because an aperture nearly as wide as a sextant leaves almost every sample in flight, and two swapped samplers, which reverse the state order and read 2 sextants off, would then pass on the difference alone. `count_mismatches` keeps the plain comparison, and the `--out` file gains the columns `in_flight` and `wrong_ends` (wrong samples at the interval's ends). While its gate is on, a hold node trails its tap by 60 to 100 ps, and the flip-flop reads the hold node, so a tap edge just before the instant may not have reached it. `--hold` (with `--ref-end`) names the three hold nodes in the order of `--ring`. Each hold crossing is paired with the latest like crossing of its tap up to 250 ps before it, and the mean difference is that sampler's lag; unpaired crossings, such as a hold node catching up when its gate reopens, are left out, and fewer than 3 pairs fail. Every use of a tap then moves later by its lag: its crossings for the count and the in-flight test, and its level for the bit check, read at instant - lag. A hold node that lies between 30 % and 70 % of the swing (0.6 to 1.4 times the level) at its sample's aperture end was caught mid-swing, because a slow tap edge can cross just before the aperture and still be moving when the gate turns off, so its bit may read either way too and the sample is in flight. `tracking_lag_ps` is the largest lag and `tracking_lag_pairs` the smallest pair count. `--from T` leaves out the hold crossings before T. With `--lag-only` the tool takes only `--ring`, `--hold`, `--level`, `--from` and `--hyst`, prints `tracking_lag_ps` and `tracking_lag_pairs` from whatever stretch of the wave the samplers track in, and fails when a sampler has fewer than 3 pairs, so a run of one ref edge gives the lag without the three sampling instants that the full check needs. With `--fine`, the ten code bits (MSB first) give the first instant whose code leaves `--preset`, and `correction_sign` is 1 when that step goes the `--target` way. A run in which the code never moves fails rather than print a sign.

With `--count` (five retimed counter bits, MSB first, the low two in Gray order) the sampled sextants are unwrapped with the ring count into a running position P, and each count is compared with floor((P - E) / 6) plus a constant. `count_edge` is the sextant in which the low bits step, `count_edge_split` is 1 when the samples in that sextant read both sides, and a sample whose low bits read 00 and match while its upper bits do not is stale. `ripple_last` is the largest distance of a stale sample from the edge, in sextants, and `ripple_window` one more, the smallest window that rejects them all. `count_misreads` counts samples wrong in any other way outside the edge sextant. An invalid sample fails the run, because the position cannot be unwrapped past it. The same placement is then made to a hundredth of a sextant on the ring's own position: each sample lies between the tap crossings (lag included) around the middle of its aperture, its whole part offset as most samples share with the sampled position. `count_step` is the middle of the widest arc of places S from 0 to 6 at which the fewest low-bit values disagree with floor((P - S) / 6) plus a constant, `count_step_low` and `count_step_high` that arc's ends, and `count_step_misfits` the values that still disagree, samples caught in flight at the step. `stale_reads` counts the samples whose low bits read 00 and agree with S while the upper bits do not, and `ripple_end` is S plus the largest distance past S of such a read. The test waves step their count at 2.0, 2.6 and 1.6 sextants with the sampled position stepping 0.4 sextant, and the placed step lies within 0.2 of each.

The duty mode of `edges` takes every whole cycle in the window, from one rising crossing to the next, and the share of it spent above the level. With `--half-of` the level is half of the named supply column at each sample, so a buffer output that swings to a rippling supply is read at its own mid-rail. The test pulses of 30 and 70 % duty ride a 1.6 V supply with 20 mV of ripple and read within 0.001 points of their duty, and a fixed 0.9 V level reads the 30 % pulse 1.26 points low, because its edges are then crossed above their middles. Swapped edges would read 70 for 30.

`spur` resamples at 20 GHz by default. Each sample is the mean of the piecewise-linear waveform over its sample period, because point sampling lets the edge harmonics of a square LO alias near the carrier. With the default resampling, a 920 MHz trapezoid LO whose edges move by 2 ps at 40 MHz reads -44.77 dBc against the expected -44.76 dBc, and point sampling reads -44.88 dBc. The window must hold at least 8 reference periods. Below about 6 the sideband lobes lose their inner bins to the carrier's lobe and a -30 dBc sideband reads 1 to 6 dB low.

The sign of `power` follows ngspice. The branch current of a voltage source is positive into its positive node through the source, so a supply shows a negative current, and `--deliver` reports -v·i as the power that it delivers.

`ringfit fit` writes `PREFIX.osc` with the `cntl_array` and `freq_array` lines for an XSPICE `d_osc` model and `PREFIX.load` with one line of comma-separated vring, current pairs for `i = pwl(v(vring), ...)` in a B source. Both tables are piecewise linear through the points, and `fit_rms_err_pct` is the error of that interpolation at each inner point when the point is left out. `--check` reads points that were left out of the fit, in the same form, and reads frequency and vring from the fit at each point's current. The frequency is piecewise linear in log f against log I, which is exact for a ring whose frequency goes as a power of its current, and vring is piecewise linear in I. `check_err_pct` and `check_vring_err_mv` are the signed errors largest in size. `ringfit apply` turns DC currents (`band fine current_a`) into band-table rows with vring and frequency read from the same fit. A current more than `--margin` percent (default 3) beyond the fitted range fails rather than extrapolate.

`isf` turns a kick run and frozen-ring noise spectra into a phase-noise estimate (the method is in `doc/notes/phase-noise.md`). A kick's phase shift is the settled change of the kicked copy's crossing delay against the reference copy. The delay approaches its settled value geometrically while vring recovers, so the tool fits one decay ratio a cycle over all kicks and adds the rest of each tail to the last whole cycle before the next kick. The synthetic test waveform has a 3 ns tail that a slot of 6 cycles leaves 4% short, and the test holds the ISF rms within 1% of that of its 16 exact samples. `isf noise` reads ngspice ASCII rawfiles (`set filetype=ascii`, `write` of the noise spectrum plot), one for each held node at each bias point, and the bias points must lie uniformly over the cycle.
`dacsteps` reads the current into vring at consecutive fine codes. A carry is the step into a multiple of `--unit`, where a thermometer unit takes over from the binary LSBs, and carry steps are given in units of the mean step over the whole range. A table whose current does not rise from the first code to the last fails, because it has no LSB to measure in.

`settle` finds the instant after which a column stays within `--tol` of `--target` to the end of the data, with the band edge interpolated between samples. A column outside the band at the last sample fails rather than print a time.

`stepsettle` reads the edge times of a ring (an `edges --out` file) through a frequency step. The frequency is taken over every run of `--cycles` consecutive cycles and belongs to the run's last edge, so the settling time is counted to the end of the last run outside the band, never to its middle. The response is (f - start) / (final - start), so a step down reads as a step up, and a run that ends outside the band fails rather than print a time.

`dacresponse` turns one DAC step of `benches/dac_response.sh` into the loop model's response table. It reads two runs of the same step, one with a fine time step over the first 200 ns and one with a coarse step to the end, and uses the first wherever it has data. The final value comes from an operating point at the new code rather than from the end of the run, because the DAC's filter leaves part of every step to decay over about 10 us, past the run's end. The table's tail beyond the data, `tail_tau_ns`, is fitted over the end of the slow run, where only that decay is left.

`dacbasis` builds the fine DAC's current at every code from operating points at a few: every unit's first code, every binary code of the middle unit, the last code of unit 0 and the top code (the model is in `doc/notes/dac-basis-sweep.md`). Every further code in the point file is a check against the built table, and `--limit` fails a run whose largest check error exceeds it, after the figures are printed.

`stepcompare` compares a transistor run of a ratio step with the loop model's run of the same step (`yt_model step`) in every reference period after the write. The write is taken on the first ref edge after `--write-after`, and the period after cycle k runs from edge k + 1 to k + 2, as in the model's file. The transistor ring's frequency is measured over each such period, and `step_dev_pct` is the largest difference from the model's, in percent of the frequency step (`--step-hz`, 10 MHz for a ratio step of 0.25 at 40 MHz). A period in which either loop's fine code changes is left out, because the two logics do not switch at the same instant inside it. On transistors that is a period in which any bit of `--fine` crosses the level, and in the model one whose code differs from the code of the cycle before, so the model's file must reach one cycle past the transistor run. The periods after a code change, where the DAC is still settling, are compared. `step_update_dev_pct` keeps the earlier figure, the largest difference over the periods after the cycles on which either loop raises its update strobe, and `step_unmatched_updates` counts the cycles on which only one loop updates. The final codes and frequencies are those of the last period compared. A run with no update after the write on either side fails, and so does a run whose every period holds a code change.

`sweepstats` reads the runs of a long model sweep (`benches/sweep.sh`), one model run for each ratio and seed with its stdout, stderr and exit code in `rRATIO_sSEED.out`, `.err` and `.rc`. A window run whose lock flag never rises exits 1 with a message that says so, and it is counted in `unheld_runs` with no figure; a lock run that never holds prints the run length and `lock_unheld_runs = 1`, and is judged at that length. Any other failed run, a missing file, a missing figure, a run that printed another ratio or seed than its own, or a line that is not a comment or `name = number` fails the whole sweep, so a run is never dropped. The 99th percentile is the nearest-rank one, the value at rank ceil(0.99 n) of the n judged runs in rising order, which for 60 runs is the worst.
