# Fine-DAC table from a basis of codes

The `dac` bench and the fine sweep of the `ring` bench need the current into vring at all 1024
fine codes, but only its steps. Both now solve 65 basis codes and 10 check codes with DC operating
points (`yt_dac_basis` in `benches/lib.sh`, deck `benches/dac_sweep_fixture.spice` with the
mid-code nodesets of `dac-dc-sweep-convergence.md`), and `tools/dacbasis` builds the 1024-code
table from the basis. `dacsteps` and `ringfit bands` read that table as they read the full sweep
before, so their figures keep their names.

## Basis

A fine code is c = 32T + B. Units 0 to T-1 are on, unit T is next and feeds the binary divider,
and units above T go to vdump. The current is

I(T, B) = I(T, 0) + U_T · S_T(B)

with U_T = I(T+1, 0) - I(T, 0) the current of unit T and S_T(B) the share of the next unit that
the divider sends to vring for B. The basis codes are:

| Codes | Count | Gives |
|---|---|---|
| 32T, T = 0 to 31 | 32 | I(T, 0), and U_T for T up to 30 |
| 513 to 543 | 31 | S_16(B) for every B, at the middle unit |
| 31 | 1 | S_0(31), the drift of the shares with T |
| 1023 | 1 | U_31 through S_31(31) |

The shares drift with T as a share's error in S (1 - S), the form that a change of the divider's
vring-to-dump ratio takes, linearly from e_0 at T = 0 to 0 at T = 16:
S_T(B) = S_16(B) + e_0 (16 - T) / 16 · S_16(B) (1 - S_16(B)).
The table reproduces every basis code exactly.

## Why the shares are measured whole

The first form of the basis took the five single-bit shares at unit 16 and added them for every
B. It missed by 1.05 LSB at code 31 in mismatch sample 1 at tt (scratch run of the basis codes
on that sample's deck): the single-bit shares summed to 0.935 of a unit, while all five bits
together gave 0.968. The divider's groups run with vdiv only 51 to 55 mV above vring (sample 1,
codes 0 to 1023), about two thermal voltages, where the drain voltage still sets a weak-inversion
current. In that sample vdump sat 15.6 to 17.3 mV below vring, so a group into vring carried
about 5 % less than a group of equal weight into vdump, and how much less depends on how many
groups go each way, because vdiv moves with them. The shares do not add. A model with one
vring-to-dump ratio fitted to the single bits and to B = 31 still missed by 0.45 LSB at code 15
in sample 4, whose ratio came out at 0.78 (that form of the bench through `signoff sim dac
--corner tt`, 30 samples). Measuring S_16(B) for all 31 values of B removes the
question of how the groups combine, and the one remaining effect is the vdump offset's change
with the dumped current, which falls as T rises. The drift term takes it from code 31. A unit
carries slightly different currents when on (drain at vring) and when next (drain at vdiv), and
S_16(B) is taken against unit 16's on current, so it holds that difference for unit 16 and, to
the extent that every unit's output conductance is alike, for the others.

## Check and bound

The bench also solves codes 1, 15, 16, 300, 463, 700, 847, 991, 1007 and 1008 (both ends of the
first and last segments, the carry at unit 30, and codes between) and compares each with the
table. `basis_check_err_lsb` is the error largest in size, in LSB of the table's mean step, and
the run fails above 0.1 LSB. Over every run below, the check error stayed within 0.036 LSB. Six
runs were compared at all 1024 codes with full sweeps of the same deck and seed, building the
table from the full sweep's own currents at the basis codes. There the error at any code reached
0.074 LSB and the error of any step 0.010 LSB (sample 4). The levels' error
is smooth over the codes, so the steps, which are what the figures read, err far less.

| Run | basis_check_err_lsb (code) | Largest error at any code | fine_step_min_na, basis | fine_step_min_na, full sweep |
|---|---|---|---|---|
| tt | 0.0057 (1008) | 0.0057 LSB | 5.1032 (1008) | 5.099 (944) |
| ss | 0.0160 (1008) | 0.0158 LSB | 5.2137 (1008) | 5.2073 (1008) |
| ff | 0.0059 (1008) | 0.0059 LSB | 4.7814 (1008) | 4.777 (1008) |
| tt, sample 1 | -0.0120 (1007) | -0.0190 LSB | 4.5826 (836) | 4.5811 (836) |
| tt, sample 2 | 0.0162 (1008) | 0.0398 LSB | 4.4727 (912) | 4.4603 (912) |
| tt, sample 3 | 0.0102 (1008) | 0.0130 LSB | 5.0465 (128) | 5.0422 (128) |
| tt, sample 4 | -0.0359 (16) | -0.0741 LSB | 4.4260 (993) | 4.380 (993) |
| tt, 30 samples | -0.036 to 0.026 | | 3.6652 (sample 11) to 5.3175 | |

The basis runs are `signoff sim signoff/yamtick.toml dac` at this bench (schematic, band 16,
vring 1.30, 1.40 and 1.22 V). The full sweeps at tt and samples 1 to 3 are the previous bench
(commit 122a676) through `signoff sim --corner tt --samples 3` and `--corner ss,ff --samples 0`,
and sample 4 its sweep deck run by hand on that sample's header. At tt the full sweep's two smallest steps, at codes 944 and
1008, lie within 0.005 nA of each other, so the code of the smallest step differs.

## Ring bench

The `ring` bench's fine sweep at the target band uses the same function, basis and bound.

| Run | Target band, vring | fine_step_khz | fine_step_min_na | basis_check_err_lsb | Fine sweep |
|---|---|---|---|---|---|
| tt, `signoff sim ... ring --corner tt` | 15, 1.3261 V | 40.576 (README 40.6) | 5.1103 | 0.0065 (1008) | 23 s wall |
| ff, `signoff sim ... ring --corner ff` | 14, 1.3382 V | 43.400 (README 43.4) | 4.8221 | 0.0065 (1008) | 28 s wall |

Neither sweep needed gmin or source stepping. Before, the fine sweep at ff took 28 minutes of the 52 in
the `.ci/run` of 76e9809. The whole tt run took 7.8 core minutes (8.0 min wall) and the ff run
28.0 core minutes (28.4 min wall), both with YT_JOBS=1 at a load near 10. At ff the eight ring
transients took about 8 minutes and the two band-end passes, which still need gmin stepping at
every point at -40 C, about 20. The README gives no ring `fine_step_min_na`.

## Cost

| Run | Full sweep (122a676) | Basis |
|---|---|---|
| `dac`, tt | 3.7 core minutes (tt and samples 1 to 3 in 14.9 min of user time) | 19.0 s of user time, 20.1 s wall |
| `dac`, ss and ff | 8.5 core minutes for both | 55.3 s of user time for both |
| `dac`, 30 samples at tt | | 15.1 core minutes, 30 s a sample |

All times are whole `signoff sim` runs at a machine load of 7 to 11 on 8 cores, so a free core
takes less. Each code's operating point took about 26 to 31 Newton iterations from the nodesets
(tt and sample 6), and no code needed gmin or source stepping in any run above.
