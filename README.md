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
                       └─ enables ──── logic (ref domain) ◄─► registers (not built yet)
```

RESULTS_TABLE

## Building and testing

```
make          # builds the tools and the cosimulation libraries, then runs the loop bench at tt
make test     # builds everything, runs the tool tests and the whole sign-off, and prints signoff/pending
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
| `benches/` | The command benches `ring`, `cycles` and `loop`, their shared deck pieces, and the d_cosim wrappers |
| `tools/` | Measurement tools in C++17 (edges, spur, power, ring fit, cycle check) with their tests |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, notes on design failures, plots and their script |
| `tests/` | Test inputs written by the project, and the planted faults |
