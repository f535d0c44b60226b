# Fine DAC: binary LSBs from the next unit

## Design

The fine bank has 32 thermometer units of 32 LSB (two w=12 l=9 PMOS in series from vbp) and no
separately sized binary cells. Each unit's drain has three minimum PMOS switches, to vring (the
unit is on), to the divider input vdiv (the unit is next) and to vdump (the unit is off). The
next unit is the one above the last unit on, so with fine code 32k + b units 0 to k-1 are on and
unit k is next. Unit 31 exists only to be next for codes 992 to 1023, and unit 0 is never off.
Each unit decodes its own state from its thermometer bit and the one below it, with one NAND.

The divider is 32 equal w=4 l=8 PMOS with common source vdiv and common gate vgdiv. Groups of 16,
8, 4, 2 and 1 of them go to the binary switches of lsb4 to lsb0, which steer between vring and
vdump as the units do, and the last one always goes to vdump. The ring therefore sees units 0 to
k-1 and b/32 of unit k. At a carry from 32k + 31 to 32(k+1) the ring current rises by the
terminating share of unit k, so every carry is positive whatever the mismatch of the units, and
the units' mismatch only bends the transfer curve. Within a unit's segment the steps come from the
divider's matching, which is the same for every segment.

vgdiv comes from eight divider devices in parallel, diode connected from vdump and fed about one
LSB from a long PMOS on vbp through an NMOS mirror. The divider devices then run at eight times
that density, so vdiv sits n·Ut·ln(8) above vdump and the divider stays in saturation, where the
few mV between vring and vdump do not move its shares. vdiv was 65 mV above vdump at tt and 58 mV
at ff (operating points of the `dac` deck at code 512, band 16, vring 1.30 V and 1.22 V).

While en is low and for 8 to 18 us after it rises, Xdivclra and Xdivclrb hold vgdiv low, so that
the enable cannot leave it above vdump with the divider off (`dac-divider-bias-start.md`).

The fine range and the LSB are unchanged: the unit current sets both, and full scale is 31 units
and 31/32 of the next. The fine bank grew from 336 to 477 devices in `yt_dac`.

## Why

The previous fine bank had binary cells of 1 to 16 LSB sized separately from the units (series
stacks of w=4 devices at l of 12 to 19.5). Besides the 0.45 LSB carry sigma of DR10, their ratio
to the units moved with the corner. In a scratch DC sweep of codes 0 to 127 at ff (band 16, vring
1.25 V, before the divider) the current fell by 6.7 nA at every multiple of 16 codes, so that DAC
was not monotonic at ff even without mismatch.

## Results

| Run | fine_lsb_na | fine_range_ua | fine_step_min_na | fine_step_max_na | carry_step_min_lsb | carry_step_max_lsb |
|---|---|---|---|---|---|---|
| `dac` bench, tt, schematic | 5.288 | 5.410 | 5.095 | 5.419 | 1.021 | 1.025 |
| `dac` bench, ss, schematic | 5.294 | 5.416 | 5.204 | 5.590 | 1.051 | 1.056 |
| `dac` bench, ff, schematic | 5.179 | 5.298 | 4.774 | 5.430 | 1.044 | 1.048 |

The runs hold vring at the corner's value in `benches/dac.sh` (1.30 V at tt, 1.40 V at ss, 1.22 V
at ff), band 16. The ss run predates the lvt drivers' change to l=0.25, which moves no DC current.
The smallest step lies at code 1008 (tt and ff), the 15 to 16 step of the last segment, where the
divider's 16 against its 8, 4, 2 and 1 decide.

## Mismatch

signoff runs a row with `samples = 30` at tt with the kit's `tt_mm` section and one seed a sample
(`.option seed`). There every MOSFET's threshold moves by its `sw_mm_vth0` (5.856 mV um for
`pfet_01v8`) times a unit gaussian over sqrt(l w mult), and each MIM capacitor's area moves too;
the kit models no beta mismatch.

The first 30-sample run of the `dac` bench (`signoff sim signoff/yamtick.toml dac --corner tt
--samples 30 -j 2`, schematic, before the tolerance change below) gave figures for 29 samples;
sample 30 stopped because the script was edited while it ran. 25 were monotonic, with the
smallest step of any of them 3.66 nA (sample 11) and a mean LSB of 5.28 nA. Samples 8, 23, 26 and
27 showed carry steps of -1.0 to -2.4 nA (down to -0.46 LSB), each
paired with one step of 11 to 13 nA at a random code inside the same segment, the mark of an
operating point that stopped short rather than of the circuit. Newton's default tolerance of
1e-3 of a branch current allows about 100 nA in the 110 uA through the vring source. Sample 8
rerun over codes 440 to 704 with `reltol=1e-5` (its own deck and seed) gave steps of 5.013 to
5.984 nA, against -2.072 to 13.404 nA before, and took 25.5 iterations a code. The bench now sets
`reltol=1e-5`; the 30 samples have not been rerun with it.

The hold amplifier's offset does move the shares in mismatch samples. At tt vdump sat 3.0 to
4.7 mV below vring over codes 0 to 1023, and in sample 1 15.6 to 17.3 mV below, with vdiv 51 to
55 mV above vring, where the drain still sets a weak-inversion current (operating points of the
`dac` bench's deck, band 16, vring 1.30 V). The shares then do not add
bit by bit (`dac-basis-sweep.md`), though the transfer curve stays monotonic in every sample.

## Not yet run

The switching of a unit between vring, vdiv and vdump has not been run in a transient. A unit that
becomes next moves its drain by about 60 mV, which couples into vbp as the dump note describes
(about 0.09 uV per mV), and the two transitions of a carry happen in different units at the same
time. The `cycles` and `loop` benches exercise it at their codes.
