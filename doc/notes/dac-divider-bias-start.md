# The binary divider turned on late after each enable

## What went wrong

The fine DAC's binary LSBs come from a divider of 32 equal PMOS that splits the next thermometer
unit's current (`dac-binary-divider.md`). Its common gate vgdiv is set by Xdivrep, eight divider
devices diode connected from vdump, and pulled down only by Xdivsink's one LSB (about 5 nA).
Nothing set vgdiv while en was low or as it rose.

When en rises, vring, vdump and vdiv rise together by about 0.6 V, and vgdiv, which carries about
10 pF of divider and Xdivrep gate, rose with them. At tt it reached 1.58 V within 5 us of en_dac,
above vdump (1.25 V). The divider was then off, and the next unit's drain vdiv sat at 1.78 V,
next to vdac. Xdivsink took 150 us to bring vgdiv down to where the divider conducts. When it
did, vdiv fell by 0.45 V within about 20 us. That step coupled into vbpf after the filter bypass
had ended, and the 13 us filter held it, so the whole DAC current moved by up to 1 %. Every
enable left vgdiv where the last supply or enable transient had put it.

The start-up bench ran 60 us from a 2 us supply ramp, at band 0 and fine code 512, and took the
end of its own run as the settled value. The slide came 130 to 180 us after en_bias, so neither
the bench nor the model, which took a delay and a time constant from that run, saw it.

## Bench

`benches/startup.sh` now runs the supply from 0 V in 1 us and in 100 us, with the sequencer's
enables and then a CONTROL write that drops both enables for 5 us and raises them again in order,
at band 14, fine code 547 (binary bits set), trim 4. It runs 200 us from en_bias to the drop and
100 us after the second en_dac. Its figure `startup_error_pct` is the largest error of the DAC
current against the operating point from SETTLE_CYCLES after each en_dac to the next drop or the
end; the row `startup_current` in `signoff/yamtick.toml` holds it to 0.2 %. The model takes the
measured current of the worst of the four starts (`--start-wave`) in place of a delay and a time
constant.

With the trapezoidal rule, the 50 ns steps rang from sample to sample after the re-enable at ff
(0.3 uA on 115 uA, every other sample), which read as a 0.63 % error. The start-up decks now
integrate with Gear; the operating point is unchanged.

| Run | tt | ss | ff |
|---|---|---|---|
| `startup_error_pct`, model bench at commit dae6739 (trapezoidal) | 0.805 % | 0.429 % | 1.089 % |
| `startup_error_pct`, by hand, Gear, divider bias as before | 0.759 % | 0.368 % | 1.035 % |
| Lock time from reset, model bench at commit dae6739 | 170.7 us | 68.9 us | 186.6 us |
| Worst 50 us window error, model bench at commit dae6739 | 139.0 kHz | 59.4 kHz | 194.2 kHz |

The model bench runs are `signoff sim signoff/yamtick.toml model --corner tt,ss,ff` at commit
dae6739. The by-hand runs are `benches/startup.sh` of commit d59a6f7 on the schematic bias and DAC
of commit dae6739, with ring loads fitted to the ring points of the CI model bench of commit
115e581: a = 3.4072e-4, 2.59949e-4 and 4.71137e-4 A, vt = 0.823, 0.757 and 0.902 V, b = 1.4876,
1.5492 and 1.4536 at tt, ss and ff (the crossings take their process corner's). At ss, -40 C, 1.71 V the same by-hand
run gave 0.555 % after power-up and 0.948 % after the re-enable.

## Fix

Xdivclra and Xdivclrb, two w=0.42 l=8 NMOS in series from vgdiv to vss, hold vgdiv low while en
is low and until a timer tmrd rises. tmrd is built like the bypass timer tmr (a w=0.42 l=20 PMOS
from vbp charging a w=8 l=8 gate), but no code step empties it, so band and trim steps leave vgdiv
alone. The divider then conducts from the moment the unit's current arrives, and after tmrd rises
(8 to 18 us after en_dac, ff to ss) vgdiv rises into its operating point from below, which moves
vdiv by about 60 mV over 30 us. While held, vgdiv sits at 0.10 to 0.25 V and the clear draws
about 1 uA from vdump through Xdivrep, with a peak of 2.5 uA as en rises (ff), under the hold
loop's 4.3 uA source. A single l=20 NMOS stalled ngspice at the first time point from discharged
nodes at ss.

| Condition | `startup_error_pct` | `startup_total_us` |
|---|---|---|
| tt | 0.066 % | 8.25 us |
| ss | 0.082 % | 9.38 us |
| ff | 0.038 % | 7.48 us |
| ss, -40 C, 1.71 V | 0.042 % | 8.04 us |
| ff, 85 C, 1.71 V | 0.047 % | 8.26 us |
| tt, -40 C | 0.042 % | 7.76 us |
| tt, 85 C | 0.066 % | 8.81 us |
| tt, 1.71 V | 0.065 % | 8.23 us |
| tt, 1.89 V | 0.066 % | 8.28 us |

Each row is one run of `benches/startup.sh` of commit d59a6f7 by hand on the schematic bias and DAC
of that commit, with the ring load of its process corner given above. The largest
error now falls 15 to 24 us after en_bias, where tmrd releases vgdiv.

The model bench at commit d59a6f7 (`signoff sim signoff/yamtick.toml model --corner tt,ss,ff`)
gave `startup_error_pct` 0.066, 0.082 and 0.038 %, lock time 59.8, 300 and 53.1 us and worst window
error 59.8, 61.0 and 56.9 kHz at tt, ss and ff. At ss one of the 12 lock runs (24.0, seed 2) holds
no lock for 100 us within the run. Its start-up is within 0.04 % of the operating point from 10 us
after en_dac; a Track integer check that suspects a slip sweeps the fine code with the counter on
and moves one 10 us mean past 100 kHz. Over 60 seeds at the three ratios on that folder, 2 of 180
runs at ss miss so, and 1 of 180 with the former delay-and-time-constant start-up, so the miss is
the check's. The slide of 66a1311 mends it (`track-check-slide.md`).
