# Crossings of process, temperature, supply and passives

The sign-off corners pair each process with one end of temperature, supply and passives: tt at 1.8
V and 27 C, ss at 1.71 V and 85 C with resistors and capacitors high, and ff at 1.89 V and -40 C
with them low. The specification's ranges also allow four crossings that none of these covers, and
`make crossings` runs each block's shortest bench once at each of them, outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | How it is set |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 C | high | `--corner ss --at temp=-40` |
| fast and hot at low supply | ff | 1.71 V | 85 C | low | `--corner ff --at temp=85 --at vdd=1.71` |
| slow with low passives | ss | 1.71 V | 85 C | low | corner `ss_rc_low` of `signoff/studies/crossings.toml` |
| fast with high passives | ff | 1.89 V | -40 C | high | corner `ff_rc_high` of the same study |

`signoff sim --at` sets only the supply, the temperature or a parameter, so the two passive
crossings are corners of their own in two study configurations. `signoff/studies/crossings.toml`
carries the benches of `signoff/yamtick.toml` and `signoff/studies/crossings_osc.toml` the `osc`
bench of `signoff/yt_osc.toml`. Both include the locked limits, and they repeat the sign-off's own
rows (`dac_settle`, `supply_step`, `osc_vring_high`) for their corners under names ending in
`_crossed`. The benches are `dac`, `bias_sweep`, `osc`, `pn`, `dac_step`, `cycles` and `model`,
each nominal (`--samples 0`), so the mismatch row `dac_monotonic_mismatch` is not run here. The
ring bench runs at the first two crossings in CI already. Each run writes its own folder and log
under `build/crossings/` (for example `build/crossings/cycles_ff_hot`), and `make -j 2
crossings` runs two groups side by side.

The `dac` and `osc` benches chose their process-dependent values (the vring that `dac` holds, the
lowest-band run of `osc`) by the corner's name, so at a corner named `ss_rc_low` the `dac` bench
would have held the typical vring. They now go by `SIGNOFF_PROCESS`, which is the corner's name at
tt, ss and ff, so the sign-off's runs are unchanged.

## Results

The table gives every row of the specification whose bench runs here, at each crossing. All rows hold except
`osc_vring_high` at slow and cold and `correction_sign` at fast and hot (below). The first
`cycles` runs at the temperature crossings are shown beside those of the mended bench.

| Row | Figure | Limit | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|
| `dac_monotonic` | `dac.fine_step_min_na` | at least 0 nA | 5.15 nA | 5.48 nA | 6.78 nA | 4.17 nA |
| `osc_ring_high` | `osc.f_high_mhz` | at least 980 MHz | 1197.1 MHz | 1115.5 MHz | 1156.1 MHz | 1167.6 MHz |
| `osc_vring_high` | `osc.vring_high_v` | at most 1.45 V | **1.504 V, missed** | 1.200 V | 1.428 V | 1.312 V |
| `phase_noise` (stretch) | `pn.pn_10m_dbc` | at most -85 (-90) dBc/Hz | -109.6 dBc/Hz | -110.4 dBc/Hz | -109.7 dBc/Hz | -108.6 dBc/Hz |
| `dac_settle` | `dac_step.settle_ns` | at most 100 ns | 15.6 ns | 12.7 ns | 13.8 ns | 11.1 ns |
| `count_errors` | `cycles.count_errors` | at most 0 | 0, mended bench 0 | 0, mended bench 0 | 0 | 0 |
| `correction_sign` | `cycles.correction_sign` | at least 1 | 1, mended bench 1 | **0, missed**, mended bench **0, missed** | 1 | 1 |
| `window_error` | `model.window_err_khz` | at most 100 kHz | 66.3 kHz | 72.3 kHz | 65.6 kHz | 60.9 kHz |
| `lock_time` | `model.lock_time_us` | at most 80 us | 55.0 us | 61.6 us | 60.8 us | 57.3 us |
| `supply_step` | `model.supply_step_held` | at least 1 | 1 | 1 | 1 | 1 |

The `bias_sweep` bench has no row, and the other benches print more figures than their rows judge.
The main ones follow.

| Bench | Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| `bias_sweep` | plain cell at trim 4 (reset) | 58.09 uA | 72.69 uA | 81.02 uA | 54.06 uA |
| `bias_sweep` | band 15 at mid-scale, trim 4 | 89.48 uA | 111.60 uA | 123.98 uA | 83.73 uA |
| `bias_sweep` | full scale at trim 7 | 165.29 uA | 206.45 uA | 228.44 uA | 155.80 uA |
| `bias_sweep` | trim step, least and largest | 9.27 and 12.33 % | 9.06 and 12.35 % | 9.52 and 12.34 % | 8.98 and 12.36 % |
| `dac` | fine LSB (vring held at) | 5.23 nA (1.40 V) | 5.89 nA (1.22 V) | 6.92 nA (1.40 V) | 4.48 nA (1.22 V) |
| `osc` | trim chosen for 920 MHz | 6 | 1 | 2 | 5 |
| `osc` | lowest band at fine 0 (fast process only) | | 632.4 MHz at 0.999 V | | 629.2 MHz at 1.146 V |
| `pn` | trim, band | 5, 17 | 2, 13 | 2, 14 | 5, 16 |
| `dac_step` | trim, band | 6, 13 | 1, 17 | 2, 14 | 5, 16 |
| `dac_step` | overshoot | 5.21 % | 4.09 % | 4.97 % | 2.41 % |
| `cycles`, mended | ring preset, target offset | 929.50 MHz, +2058 kHz | 924.53 MHz, +2029 kHz | 925.29 MHz, +2049 kHz | 923.73 MHz, +2055 kHz |
| `cycles`, mended | first correction | +15 LSB | -1 LSB | +6 LSB | +23 LSB |
| `cycles`, mended | sextants sampled, in-flight samples | 4, 7 | 3, 5 | 6, 6 | 5, 4 |
| `model` | trim, start-up to DAC settled | 6, 10.8 us | 1, 8.4 us | 2, 10.4 us | 5, 13.7 us |
| `model` | vdda pushing for a 5 % step, vddb | 13.6 MHz, -1.35 MHz | 4.65 MHz, -1.20 MHz | 14.4 MHz, -1.43 MHz | 7.78 MHz, -1.41 MHz |
| `model` | worst 50 us window after the vdda step | 251 kHz | 96 kHz | 285 kHz | 139 kHz |
| `model` | sampler aperture, tracking lag | 63.4 ps, 70.6 ps | 51.6 ps, 37.3 ps | 64.5 ps, 55.5 ps | 42.8 ps, 32.7 ps |

The bias current follows its resistor: at trim 4 the plain cell draws 81.0 uA at ss with low
passives and 54.1 uA at ff with high ones, so the trim walk picks trim 2 and trim 5 there to bring
band 15 back near 920 MHz.

## Misses

### vring at the top code, slow and cold

At ss, -40 C and 1.71 V the drawn oscillator reaches 1197.1 MHz at the top code, but vring stands
at 1.504 V there, over the 1.45 V that leaves the DAC its headroom at 1.71 V. This is the point of
the open row `vring_top_slow_cold` of the ring bench (1.504 V in CI, listed in `signoff/pending`),
seen again by the `osc` bench, and has the same cause: the sequencer's trim walk picks trim 6 for
920 MHz at this crossing, and the ring reaches its top band only with vring above 1.45 V
(`bias-temperature.md`). That is no small mend, so the case stands in `signoff/pending` as
`osc_vring_high_slow_cold`.

The point starts from `yt_vring_estimate`, 133 mV under the vring it reads (see the next
section). Its deck from this run, started at that vring (1.504 V) and run to 70 ns (only the start
and the stop time changed, not a bench), settles at 1.509 V and 1210.3 MHz from 40 to 70 ns, so the
start hides no pass here.

### First correction, fast and hot

At ff, 85 C and 1.71 V the cycles bench gave `correction_sign` 0 twice, first for a fault of the
bench and then, with the bench mended, for a cause not yet found. It stays open as
`correction_sign_fast_hot` in `signoff/pending`.

The bench finds the preset codes with ring points, 26 ns transients read from 16 to 26 ns, each
started with vring at `yt_vring_estimate` (1.16 V and 6.8 mV a band). That estimate lies within 21
mV of the ring's operating point at tt, ss and ff (`ring-point-start.md`) but 160 mV above it at
fast and hot (1.282 V at band 18 against 1.122 V) and 150 mV below it at slow and cold (1.248 V at
band 13 against 1.399 V). The stacked fine cells settle in microseconds, so a point started that
far off reads the ring as it will not run. At fast and hot the point read 926.63 MHz, and the bench
put the target 1.96 MHz above that, at 928.59 MHz. In the run, which starts from the same vring, the
ring advanced 139.33 sextants a reference cycle over its nine cycles (928.9 MHz), so the target lay
about 0.3 MHz below the ring, and the loop rightly turned the code down by 14 LSB. At slow and cold
the point read 930.05 MHz for a ring that ran at 922.2 MHz, so the target lay 9.8 MHz above it and
the sign held by chance. The same two points run to 75 ns from the same start (their decks from
these runs with only the stop time raised, not a bench) read 929.63 and 921.95 MHz from 30 to 60
ns, still drifting.

The cycles bench now reads the preset again from a ring point started at the vring that the first
point settled to, and starts its run there too (commit 590796c). The point and the run then agree.

| Crossing | vring start | Preset point | Ring in the run, mean of 9 cycles | Target | First correction |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 1.399 V | 929.50 MHz | 929.63 MHz (139.44 sextants) | 931.56 MHz | +15 LSB, `correction_sign` 1 |
| ff, 85 C, 1.71 V | 1.122 V | 924.53 MHz | 924.44 MHz (138.67 sextants) | 926.56 MHz | -1 LSB, `correction_sign` 0 |
| ss, passives low | 1.306 V | 925.29 MHz | | 927.34 MHz | +6 LSB, `correction_sign` 1 |
| ff, passives high | 1.237 V | 923.73 MHz | | 925.78 MHz | +23 LSB, `correction_sign` 1 |

At the passive crossings, where the estimate lies within 45 mV, the second point read within 2 kHz
of the first. At the sign-off corners the mended bench (`signoff sim signoff/yamtick.toml cycles
--corner tt --samples 0`, the same at ss and ff, commit 590796c) gave the following.

| Corner | First point, second point | Target | First correction | count_errors |
|---|---|---|---|---|
| tt | 923.74, 923.79 MHz (vring 1.255, 1.258 V) | 925.78 MHz | +23 LSB, `correction_sign` 1 | 0 |
| ss | 924.17, 924.40 MHz (vring 1.282, 1.305 V) | 926.41 MHz | +13 LSB, `correction_sign` 1 | 0 |
| ff | 923.81, 924.31 MHz (vring 1.255, 1.237 V) | 926.25 MHz | +12 LSB, `correction_sign` 1 | 0 |

At ss the ring slid 0.66 sextant a cycle, as at fast and hot, and the sign held.

At fast and hot the ring now stands 2.1 MHz under the target, 0.32 sextant a cycle, and the first
correction still went 1 LSB down, with `count_errors` 0 and 5 of 9 samples in flight.
The logic sums its acquisition error over blocks of four reference cycles, 1.27 sextants here. The
ring's own counts over intervals 4 to 7 of the run are 140, 138, 138 and 140 sextants, 556 against
555.94 expected, and the sampled advances agree (2, 0, 0, 2 modulo 6), so that block read the ring
0.06 sextant fast where the mean says 1.27 slow. A step of -1 LSB fits such a block, but which block
the logic used was not read from the run, and the swing of the ring's count between 138 and 140 a
cycle, more than a steady ring gives, was not traced. Both are the next step. The loop model, which
runs the same logic with the aperture measured at this crossing, locks there in all 12 of its runs
(lock time 61.6 us, worst window 72.3 kHz).

Every ring point of every bench starts from the same estimate, so at the two temperature crossings
the ring points of `osc`, `ring`, `model` and the trim walk carry the same error of 0.3 to 0.9 % in
frequency. The rows that they feed there hold with wide margins, except `vring_top_slow_cold` and
`osc_vring_high` above. A start that follows the corner, from a first point's own vring, would mend
every bench at once, but it moves every ring point at tt, ss and ff as well, and is left for a
change that reruns every bench.

## Runs

| Runs | Commit | Command |
|---|---|---|
| `model` at slow and cold, and at fast and hot | ae40796 | `signoff sim signoff/yamtick.toml model --corner ss --at temp=-40 --out build/sweep/fit_ss_cold` and `... --corner ff --at temp=85 --at vdd=1.71 --out build/sweep/fit_ff_hot` |
| the other benches at slow and cold, and at fast and hot, the first `cycles` runs among them | 72e2a33 | `make crossings-slow-cold crossings-fast-hot CROSSINGS_BENCHES="dac bias_sweep osc pn dac_step cycles"`, for example `signoff sim signoff/yamtick.toml cycles --corner ff --at temp=85 --at vdd=1.71 --samples 0 --out build/crossings/cycles_ff_hot` |
| `dac`, `bias_sweep`, `osc`, `pn` and `dac_step` at both passive crossings | 72e2a33 | `make crossings-ss-rc-low crossings-ff-rc-high`, for example `signoff sim signoff/studies/crossings.toml pn --corner ss_rc_low --samples 0 --out build/crossings/pn_ss_rc_low` and `signoff sim signoff/studies/crossings_osc.toml osc --corner ff_rc_high --samples 0 --out build/crossings/osc_ff_rc_high` |
| `cycles` and `model` at both passive crossings | 590796c | the same targets |
| the mended `cycles` at slow and cold, and at fast and hot | 590796c | `make crossings-slow-cold crossings-fast-hot CROSSINGS_BENCHES=cycles` |

The `dac` and `osc` benches of 72e2a33 differ from those of ae40796 only in choosing by process,
and the model bench is the same at all three commits. The `model` runs of ae40796 were made without
`--samples 0`, which changes nothing for a bench without sampled rows.
The runs shared the machine with other work at a load of 12 to 30 on 8 cores, each bench with
`YT_JOBS=1` and two benches at a time.

## Core time

Each bench prints `bench_core_min`, the user and system time of every process it waited for.

| Bench | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|
| `dac` | 0.61 | 0.35 | 0.45 | 0.49 |
| `bias_sweep` | 0.32 | 0.29 | 0.35 | 0.35 |
| `osc` | 1.61 | 1.92 | 2.47 | 3.40 |
| `pn` | 1.49 | 1.60 | 2.30 | 3.45 |
| `dac_step` | 6.46 | 5.85 | 7.33 | 9.05 |
| `cycles`, first runs | 11.72 | 11.82 | | |
| `cycles`, mended | 10.19 | 10.05 | 11.18 | 13.71 |
| `model` | 13.20 | 11.94 | 10.81 | 12.94 |
| all, with the mended `cycles` | 33.88 | 32.00 | 34.89 | 43.39 |

The mended `cycles` bench took 9.49, 9.27 and 11.65 core minutes at tt, ss and ff. The whole of
`make crossings` takes about 144 core minutes, some 75 minutes on 2 cores with
nothing beside it.
