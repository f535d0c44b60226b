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

The figures below come from the `signoff run` of `.ci/run` in a fresh clone of commit 76e9809, on
the schematic netlists with junction areas and floorplan wire loads (no block is drawn yet), except
where the row names another run. In that run the kernel ran out of memory and killed the `cycles`
transients at tt and ff (see `doc/notes/ci-memory.md`), so those two come from `signoff sim
signoff/yamtick.toml cycles` at commit f3039fa, which also runs the loop bench three runs at a time. The
closed loop is judged by the split of runs in `doc/notes/ngspice-speed.md`: the settling run has a
behavioural ring and counter fitted in the same bench run, and the spur and power runs are the whole
IP on transistors. The model rows come from the C++ loop model around the Verilated logic, fitted at
each corner by the `model` bench. Phase noise is an estimate from simulated sensitivities and device
noise (ngspice has no periodic noise analysis).

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | 659.6 MHz | 642.4 MHz | 655.9 MHz | ring, schematic |
| Ring range, highest frequency | at least 980 MHz | 1156.0 MHz | 1091.9 MHz | 1193.0 MHz | ring, schematic |
| Adjacent band overlap, least | at least 25 % | 60.4 % | 61.6 % | 38.0 % | ring, schematic |
| Fine step | at most 100 kHz | 40.6 kHz | 38.0 kHz | 43.4 kHz | ring, schematic |
| Fine-DAC step, least | at least 0 nA | 5.10 nA | 5.21 nA | 4.78 nA | dac, schematic |
| Fine-DAC step, least over 30 mismatch samples | at least 0 nA | 3.67 nA | | | dac, schematic, tt |
| Phase noise at 10 MHz | at most -85 dBc/Hz (stretch -90) | -110.2 dBc/Hz | -110.7 dBc/Hz | -109.5 dBc/Hz | pn, schematic, estimate |
| Reference spur at the LO, worst of six phases | at most -35 dBc | -48.5 dBc | -38.6 dBc | -51.2 dBc | loop, tracking runs (transistors) |
| Lock flag reached and held 3 us | 1 | 1 | 1 | 1 | loop, settling run (behavioural ring) |
| Mean error over the last 3 us | at most 100 kHz | 1 kHz | 13 kHz | 22 kHz | loop, settling run (behavioural ring) |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW (stretch 0.4) | 0.500 mW | | | loop, tracking run (transistors) |
| Lock time from reset | at most 80 us | 69.5 us | 43.7 us | 42.1 us | model, 12 runs a corner |
| Worst 50 us window error after lock | at most 100 kHz | 80.5 kHz | 80.4 kHz | 85.5 kHz | model, about 287000 windows a corner |
| Count errors in 10 reference cycles | 0 | 0 | 0 | 0 | cycles, transistors (tt and ff: signoff sim at f3039fa) |
| First correction toward the target | 1 | 1 | 1 | 1 | cycles, transistors (tt and ff: signoff sim at f3039fa) |
| Logic bench failures | 0 | 0 of 61 cases | | | logic, model around the Verilated logic |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Model against transistors after a ratio step | at most 20 % | not built | | | |
| Setup and hold slack, route violations | | not built | | | |

The analog power at ss and ff is 0.466 and 0.531 mW. The model took the sampler aperture (32.7, 38.1
and 33.2 ps) and the start-up (13.6, 12.8 and 20.3 us from bias enable to the DAC current within
0.2 %) from its own runs at each corner, and the phase noise as white FM at the -100 dBc/Hz design
target. The rows that are not met or not built stand in `signoff/pending` with their reasons, and
`make test` prints that list after the verdict.

## Building and testing

```
make          # builds the tools and the cosimulation libraries, then runs the loop bench at tt
make test     # builds everything, runs the tool tests and the whole sign-off, and prints signoff/pending
make model-tests  # builds the loop model and runs its known-answer tests
```

The project needs the sign-off command `signoff`, which is installed on the design machines and
in CI. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed stands in `signoff/pending` with its reason, and the release is not signed off.
`make test` is the command that CI runs (`.ci/run`, which also installs the Debian packages that
the build uses).

One bench at one corner runs with `signoff sim signoff/yamtick.toml BENCH --corner tt`.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block: `yt_bias`, `yt_dac`, `yt_osc`, `yt_counter`, `yt_buffer`, and `analog.spice`, which wires them together |
| `rtl/` | The loop logic, `yt_logic`, in SystemVerilog |
| `benches/` | The command benches `ring`, `dac`, `pn`, `cycles`, `model`, `logic` and `loop`, the start-up and counter runs, their shared deck pieces, the d_cosim wrappers, and the logic's Icarus testbenches (`logic_reset.sh`, `logic_search.sh`, sources in `tb/`) |
| `tools/` | Measurement tools in C++17 (edges, spur, power, ring fit, cycle check, ISF and phase noise, DAC steps and the DAC basis table, settling time, ratio-step comparison) with their tests |
| `model/` | The loop model in C++17 around the Verilated logic, its logic bench and their tests (see `doc/model.md`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, the logic's ports and registers, design review table, notes on design failures, plots and their script |
| `tests/` | Test inputs written by the project, and the planted faults |
