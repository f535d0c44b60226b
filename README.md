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

The figures below come from `signoff run signoff/yamtick.toml` at commit 6e15106, in a fresh
clone run through `.ci/run`, on the schematic netlists (no block is drawn yet). Each names its
bench. The loop's closed-loop figures come from the split of runs that the ngspice speed calls for (see `doc/notes/ngspice-speed.md`): the settling run uses
a behavioural ring and counter fitted to the ring measured in the same bench run, with bias, DAC and
logic as in the IP, and the tracking-cycles run is the whole IP on transistors.

| Row | Limit | Design target | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|---|
| Ring range, lowest frequency | at most 840 MHz | | 584.6 MHz | not measured | not measured | ring |
| Ring range, highest frequency | at least 980 MHz | | 1723 MHz | not measured | not measured | ring |
| Adjacent band overlap, least | at least 25 % | 35 % | -1052 % (bands 55 and 56); 36 % in bands 8 to 13 | not measured | not measured | ring |
| Fine step | at most 100 kHz | 45 kHz | 45.3 kHz | not measured | not measured | ring |
| Count errors in 10 reference cycles | 0 | | 0 | 0 | 0 | cycles, transistors |
| First correction toward the target | 1 | | 1 | 1 | 1 | cycles, transistors |
| Lock flag reached and held 3 us | 1 | | 1 | 1 | 1 | loop, settling run (behavioural ring) |
| Mean error over the last 3 us | at most 100 kHz | | 14 kHz | 8 kHz | 8 kHz | loop, settling run (behavioural ring) |
| Reference spur at the LO | at most -35 dBc | -41 dBc | -48.0 dBc | -43.7 dBc | -53.4 dBc | loop, tracking cycles (transistors) |
| Analog power, tracking, ratio 23.0 | at most 0.7 mW (stretch 0.4) | 0.5 mW | 0.498 mW | | | loop, tracking cycles (transistors) |

Against the other design targets at tt (ring bench): vring at the 920 MHz band is 1.376 V (target
1.1 to 1.5 V), the band step is 25 to 31 MHz below 1 GHz (target about 30 MHz), and the largest
fine step is 45.3 kHz (target about 45 kHz).

Rows that are not met or not built yet stand in `signoff/pending` with their reasons, and `make
test` prints that list after the verdict. Phase noise, the DAC's monotonicity under mismatch, the
model agreement and the logic's flow are not built yet. The loop model meets lock time at every
corner with the placeholder noise of -100 dBc/Hz and misses window error with the placeholder
sampler aperture of 134 ps (see `doc/notes/model-lock-window.md`). The band overlap is missed above 1.45 GHz at tt, and the ring bench does not finish at ss
and ff (see the list and `doc/notes/ring-bench-ss-ff.md`).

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
| `benches/` | The command benches `ring`, `cycles`, `model`, `logic` and `loop`, their shared deck pieces, the d_cosim wrappers, and the logic's Icarus testbenches (`logic_reset.sh`, `logic_search.sh`, sources in `tb/`) |
| `tools/` | Measurement tools in C++17 (edges, spur, power, ring fit, cycle check) with their tests |
| `model/` | The loop model in C++17 around the Verilated logic, its logic bench and their tests (see `doc/model.md`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, the logic's ports and registers, design review table, notes on design failures, plots and their script |
| `tests/` | Test inputs written by the project, and the planted faults |
