# Yamtick

Yamtick is a frequency-locked LO generator for an on-off-keying wake-up receiver, built on
SKY130 at 1.8 V. A three-stage current-starved ring oscillator runs at 860 to 960 MHz and drives
the receiver's passive mixer through an inverter buffer. At every rising edge of a 40 MHz crystal
reference the ring's three phases are sampled, and the logic turns the difference between
consecutive samples, in sixths of a ring cycle, into corrections of a PMOS current DAC that feeds
the ring. There is no feedback divider: the ring's frequency is held at N times 40 MHz, with N
from 21.5 to 24.0 in steps of 1/256, while its phase is left free, which is all a receiver with a
narrow IF filter needs. The technique is the one described in "A 1.8 GHz 50 uW frequency-locked
LO-generator for OOK receivers in 22 nm FDSOI CMOS" (Akbar, Kasri, Marin and Sjöland), section II.
The DAC's bias is flat in temperature, and after start-up the sequencer sets a 3-bit PVT trim of
the DAC's scale with the counter, so that the target lands in the middle bands at every corner from
-40 to 85 C (`doc/notes/pvt-trim.md`). A sample difference at the detector's wrap point, half a
ring cycle either way, is taken as its midpoint until its neighbours show which way it went
(`doc/notes/detector-wraps.md`). Every mode ends: Acquire searches again from the present band when
its code sits at a rail or the counter reads a whole cycle off, and a short integer check in Track
catches a ring that has slipped to N + 1 or N - 1 (`doc/notes/every-mode-ends.md`).

```
 ref 40 MHz ─────────────┬─────────────────────┬──────────────┐
                         │                     │              │
 ┌──────┐  vbp  ┌──────────────┐ vring ┌────────────────────┐ │   ┌──────────┐ lo
 │ bias ├──────►│ DAC          ├──────►│ osc: ring, taps,   │─┼──►│ buffer   ├──► mixer gates (30 fF)
 └──────┘       │ plain+coarse │       │ three samplers     │ │   └──────────┘
                │ +fine        │       └──┬──────────┬──────┘ │
                └──────▲───────┘   state[2:0]     ph_cnt      │
                       │                  │     ┌────▼──────┐ │
                       │                  │     │ counter   │◄┘
                       │                  │     └────┬──────┘
                       │ coarse, fine,    ▼          ▼ count[4:0]
                       └─ enables ──── logic (ref domain) ◄─► registers
```

## Results

The analog figures below come from the `signoff run`s of `.ci/run` in a fresh clone of commit
3cfd8f0, with an empty HOME and `../shared` beside it (`yamtick` SIGNOFF OPEN with the four flow rows and
`vring_top_slow_cold` open and 3 of 3 faults caught, `yt_osc` SIGNOFF PASS with its layout fault
caught). No analog block has changed since, and the `.ci/run` of commit 5a5597d gave the same
figures wherever it was read. The rows that the logic sets (the model's lock time and window error, the logic bench and the
flow) come from `signoff sim signoff/yamtick.toml model --corner tt,ss,ff`, `... logic` and `...
flow` at commit 66a1311, which changed the integer check in Track. `yt_osc`, the ring with its taps and samplers, is drawn (`make layout`, 2849.7 um2), and
every bench simulates its capacitance extraction; the bias, DAC, counter and buffer are schematics
with junction areas and floorplan wire loads. Every bench that runs the ring takes the PVT trim
that the sequencer chooses at its corner (4, 5 and 2 at tt, ss and ff; 6 at ss, -40 C and 1 at ff,
85 C, 1.71 V), found by ring points of the whole IP at band 15; the dac bench runs at trim 4. The closed loop is judged by the split of
runs in `doc/notes/ngspice-speed.md`: the settling run has a behavioural ring and counter fitted
in the same bench run, and the spur, power and ratio-step runs are the whole IP on transistors.
The model rows come from the C++ loop model around the Verilated logic, whose every parameter the
`model` bench measures at the same corner (`doc/model.md`): band tables at every trim, sampler
aperture and hold lag, the counter's step and stale reads, start-up, the DAC's step responses,
supply pushing, and the phase noise of the pn estimate. Phase noise is an estimate from the
extracted ring's simulated sensitivities and device noise (ngspice has no periodic noise analysis).

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 662.6 MHz | 643.1 MHz | 655.7 MHz | ring, extracted `yt_osc` |
| Ring range, highest frequency | at least 980 MHz | 1184.0 MHz | 1113.0 MHz | 1211.6 MHz | ring, extracted `yt_osc` |
| Adjacent band overlap, least | at least 25 % | 60.4 % | 61.6 % | 59.2 % | ring, extracted `yt_osc` |
| Fine step | at most 100 kHz | 42.3 kHz | 39.1 kHz | 44.7 kHz | ring, extracted `yt_osc` |
| Ring range at ss, -40 C, 1.71 V | lowest at most 840, highest at least 980 MHz | | 673.4 to 1197.1 MHz, overlap 63.3 %, fine step 47.5 kHz | | ring, extracted `yt_osc` |
| Ring range at ff, 85 C, 1.71 V | lowest at most 840, highest at least 980 MHz | | | 632.4 to 1115.5 MHz, overlap 58.0 %, fine step 38.7 kHz | ring, extracted `yt_osc` |
| vring at the top band (own row) | at most 1.45 V | 1.365 V | 1.405 V (1.504 V at -40 C, open) | 1.325 V (1.200 V at 85 C, 1.71 V) | ring, extracted `yt_osc` |
| Highest probe of the trim walk and search (own row) | at most 1280 MHz | 949.4 MHz | 958.1 MHz (965.0 at -40 C) | 959.8 MHz (957.2 at 85 C, 1.71 V) | ring, extracted `yt_osc` |
| Drawn oscillator at the top code (`osc_ring_high`) | at least 980 MHz | 1184.0 MHz | 1113.0 MHz | 1211.6 MHz | osc, `signoff/yt_osc.toml`, extracted |
| Fine-DAC step, least | at least 0 nA | 5.27 nA | 4.81 nA | 5.78 nA | dac, schematic |
| Fine-DAC step, least over 30 mismatch samples | at least 0 nA | 4.38 nA (tt sample 25) | | | dac, schematic |
| Fine step of 256 LSB from code 384 to 640 (binary bits 0), ring within 5 % (own row) | at most 100 ns | 12.4 ns | 13.6 ns | 10.5 ns | dac_step, extracted `yt_osc` |
| Phase noise at 10 MHz | at most -85 dBc/Hz (stretch -90) | -109.1 dBc/Hz | -110.6 dBc/Hz | -109.1 dBc/Hz | pn, extracted `yt_osc`, estimate |
| Reference spur at the LO, worst of six phases | at most -35 dBc | -74.2 dBc | -54.7 dBc | -67.5 dBc | loop, tracking runs (transistors, extracted `yt_osc`) |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring fitted to the extracted block) |
| Mean error over the last 3 us | at most 100 kHz | 1 kHz | 17 kHz | 12 kHz | loop, settling run |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW (stretch 0.4) | 0.666 mW |  |  | loop, tracking run (transistors, extracted `yt_osc`) |
| Lock time from reset | at most 80 us | 59.8 us | 67.9 us | 53.1 us | model, 12 runs a corner, phase noise of the pn estimate, start-up from the measured DAC current (model bench at commit 66a1311) |
| Lock time from reset, 180 runs (own row) | at most 80 us | 59.8 us | 68.7 us | 54.1 us | model, seeds 1 to 60 at 21.5, 23.0 and 24.0, the same run; no run unheld |
| DAC current after SETTLE_CYCLES from a start-up or a CONTROL enable cycle (own row) | at most 0.2 % | 0.066 % | 0.082 % | 0.038 % | model bench, start-up run (bias and DAC on transistors), the same run |
| Worst 50 us window error after lock | at most 100 kHz | 62.2 kHz | 67.7 kHz | 55.8 kHz | model, 6 runs a corner (model bench at commit 66a1311); 68 to 91 kHz over the long sweeps at 66a1311 (`doc/datasheet.md`, Long sweeps) |
| 5 % supply step: no search, lock flag held (own row) | 1 | 1 | 1 | 1 | model, pushing measured at the corner |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors, extracted `yt_osc` |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors, extracted `yt_osc` |
| Logic bench failures | 0 | 0 of 133 cases, 3 listed misses | | | logic, model around the Verilated logic (logic bench at commit 66a1311) |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Search testbench failures (own row) | 0 | 0 of 34 cases | | | logic, Icarus around a behavioural ring table |
| Model against transistors after a ratio step, every period | at most 20 % | 9.56 % | 9.01 % | 2.62 % | loop, ratio-step run (transistors, extracted `yt_osc`) against the model |
| Setup slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 0.78 ns | | | flow, routed logic, flow bench at commit 66a1311 |
| Hold slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 0.108 ns | | | flow, the same run |
| Violations after detailed routing | 0 | 0 | | | flow, the same run |
| Routed netlist against the RTL, replay of a cold start (own row) | 0 | 0 | | | flow, the same run, Icarus |
| Logic power, ratio 23.0 in Track | reported | 1933 uW (clock tree 623, registers 1080, gates 233) | | | flow, tt, every pin's switching from the replay |
| Logic core area | reported | 127684 um2, 6017 cells | | | flow, the same run |

The analog power at ss and ff is 0.614 and 0.721 mW; the limit is judged at tt, where it stands
5 % under it, and at ff it is over the 0.7 mW by 3 %. The logic bench's listed misses are a RATIO
step of 0.25 taken from a cold start, where the trim leaves the locked code too high for the step
to stay in the band, so the logic correctly restarts the search where the case expected it not
to, and a generated table whose probe runs 16 MHz under the counter's 1.28 GHz wrap, where the
walk's reading turns on the ring's phase (`doc/model.md`), and a drift past the bottom of a band
whose hop lands 24 codes off, leaving the 1 us mean at the 1 MHz false-lock limit in 5 of 12 seeds
(`doc/notes/every-mode-ends.md`). A 5 % supply step leaves the loop a
slip of 5.9 to 8.2 ring cycles and a worst 50 us window of 126 to 169 kHz; a supply that slews by
no more than 1.2 mV/us keeps every window within 100 kHz (datasheet, Supply). The `.ci/run` of 6da51af took 5787 s (`yamtick` spec 4907 s and faults 719 s, with `yt_osc`
beside it), and that of 969bbca 3484 s on a host about 1.7 times faster, against the 45 minutes that CI is held to (`doc/notes/ci-wall-time.md`). The rows and
parts that are not met or not built stand in `signoff/pending` with their reasons, and `make
test` prints that list after the verdicts.

## Building and testing

```
make          # builds the tools, the cosimulation libraries and the drawn yt_osc, then runs the loop bench at tt
make test     # builds everything, runs the tool, model and bench tests and every sign-off configuration (yt_osc beside yamtick, its log printed after), and prints signoff/pending
make model-tests  # builds the loop model and runs its known-answer tests
make bench-tests  # tests the bench library's shared runs, ngspice slots, memory wait, side-by-side run statuses and .spiceinit writes on small RC decks
make bias-sweep   # DC sweep of bias and DAC over tt, ss, ff, -40 to 85 C and both supplies, with the scale ratio
make power-blocks # analog power by block at tt, the loop bench's tracking run with every block's supply read apart
make sweep-fit    # the model bench at tt, ss, ff, ss at -40 C and ff at 85 C and 1.71 V, into build/sweep/fit_NAME
make sweep        # lock time and window error of the model over every 16th ratio word and many seeds on those fits
make dac-mismatch # the dac bench with 300 mismatch samples at tt
make ring-steps   # the logic bench's ring steps in Track over seeds, corners and ratios: each must be called as a slip and lock again
make -j 2 crossings  # each block's shortest bench at slow and cold, fast and hot at 1.71 V, and each passive corner against the opposite transistors, outside CI (doc/notes/crossings.md)
make layout   # draws yt_osc into build/layout/yt_osc.gds (Magic and the kit's device generators)
make schematic-runs  # every bench that includes yt_osc on its schematic with the estimated wire loads, tt, ss and ff (make -j2)
make flow     # the logic through the kit's stock OpenROAD flow (ORFS under FLOW_HOME), with slack, routing, power and area, in build/flow
make plots    # redraws the tuning, settling and phase-noise plots in doc/img from the run folders that make test leaves
```

The project needs the sign-off command `signoff`, which is installed on the design machines and
in CI, and OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys on the PATH. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed stands in `signoff/pending` with its reason, and the release is not signed off.
`make test` is the command that CI runs (`.ci/run`, which also installs the Debian packages that
the build uses). `make plots` needs Debian's `python3-matplotlib`, which `.ci/run` installs, and
runs `doc/plots.py` with `/usr/bin/python3`, the Python that the package is installed for. It
reads the ring, loop and pn bench folders under `build/signoff/yamtick/spec` that `make test`
leaves (or those under `PLOTS_FROM`), so it needs that run first.

One bench at one corner runs with `signoff sim signoff/yamtick.toml BENCH --corner tt`.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block: `yt_bias`, `yt_dac`, `yt_osc`, `yt_counter`, `yt_buffer`, and `analog.spice`, which wires them together |
| `rtl/` | The loop logic, `yt_logic`, in SystemVerilog |
| `flow/` | The logic's OpenROAD flow: its `config.mk`, constraints, post-tree step, report script, the replay testbench with its test, and `run.sh`, the flow bench |
| `layout/` | The script that draws `yt_osc` (see `doc/notes/yt-osc-layout.md`), and the one that draws the pictures of it and of the routed logic |
| `benches/` | The command benches `ring`, `dac`, `dac_step`, `pn`, `cycles`, `model`, `logic`, `loop` and `osc`, the DC sweep `bias_sweep` that `make bias-sweep` runs, the model's long sweeps that `make sweep` runs (`sweep.sh`, `sweep_table.sh`), the start-up and counter runs, their shared deck pieces, the d_cosim wrappers, and the logic's Icarus testbenches (`icarus.sh`, sources in `tb/`) |
| `tools/` | Measurement tools in C++17 (edges, spur, power, ring fit, cycle check, ISF and phase noise, DAC steps and the DAC basis table, settling time, step response from edge times, ratio-step comparison) with their tests |
| `model/` | The loop model in C++17 around the Verilated logic, its logic bench and their tests (see `doc/model.md`) |
| `signoff/` | The sign-off configurations (the whole IP, and the drawn `yt_osc` alone), the locked limits, the pending list, and the study configurations of the benches run outside CI (`studies/`) |
| `doc/` | Datasheet, the logic's ports and registers, design review table, notes on design failures, plots and their script |
| `tests/` | Test inputs written by the project, and the planted faults |
