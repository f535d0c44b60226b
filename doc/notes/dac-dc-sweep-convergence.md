# DC sweep of the fine code: convergence and cost

The `dac` bench solves the bias and the DAC at every fine code with vring held by a source. The
first such sweep (the fine sweep of the `ring` bench) needed gmin stepping at every code at ff, and
a scratch copy of it took about 12 minutes for 265 codes. Three causes were found, each in scratch
decks of bias and DAC with vring held at 1.25 V (ff) or 1.30 V (tt), band 16.

## Kit NMOS at Vds = 0 in the cold

An `nfet_01v8` (and `nfet_01v8_lvt`) of l=0.15 with a finger of 0.84 um or wider does not converge
at Vds = 0 with its gate high below about -20 C. A single such device with nothing else on its
drain took about 700 Newton iterations and gmin stepping for four points of a sweep at ff and
-40 C (and at tt and -20 C), while widths of 0.42 to 0.65 um, or l=0.18 or longer, converged
without stepping.
Every driver inverter of the fine bank whose output sits low is in that state. The fine-bank NMOS
drivers (1 and 2 um) and the DAC's enable inverter (2 um) now use l=0.18. In scratch sweeps of
codes 0 to 127 at ff without `hsa`, the previous DAC with its dump node tied to vring needed about
3300 iterations a code, and with the change and its dump amplifier 25 of the 128 codes still
needed gmin stepping.

## HSPICE compatibility solves each DC point from scratch

The kit is run with `ngbehavior=hsa`, which signoff and `yt_setup` both set. In that mode ngspice
runs a full operating point (from its junction defaults) at every point of a `dc` sweep instead
of starting from the previous point, so the sweep gives no continuation from one code to the next.
The same deck with and without `hsa` showed it: five points of an unchanged circuit (bias,
enable inverter, header and plain cell) took 70 Newton iterations with `hsa` and 28 without. From that cold start the dump amplifier's loop
(loop gain near 12000 at tt, 167 in the pair stage and 71 in the sink stage, from its operating
point at code 500) often failed to converge directly, and 76 of 256 codes at tt needed dynamic
gmin stepping (60 s for the 256 codes).

The fixture `benches/dac_fixture.spice` therefore gives `.nodeset` values for the bias, the dump
amplifier, the divider and the unit stacks, written as offsets from vdd and vring and taken from a
tt operating point. They steer every cold start close to the solution. Lowering the amplifier's
gain instead was tried: a short load (w=1.75 l=0.5) let its current exceed the tail, which
latched vdump near 0.2 V, and a short pair and sink moved vdump 157 mV away from vring. The
amplifier keeps its sizes.

| Corner | Codes stepped (gmin or source) | Newton iterations | Run |
|---|---|---|---|
| tt | 0 of 1024 | 15660 | `dac` bench, tt, schematic |
| ss | 0 of 1024 | | `dac` bench, ss, schematic |

At ff every code still starts with dynamic gmin stepping with the nodesets, even with nodesets
taken from the ff operating point itself, so something in the cold start at -40 C other than the
drivers above remains. The ff figure is right but costs more (see below).

## Cost

One tt run of the bench through signoff took 110 s of user time on a machine with a load near 8
on 8 cores, against a share of 30 s a sample. A rerun of its deck spent 97.5 s in the DC analysis,
about 6 ms an iteration. A cold
operating point at every code is the cost of the HSPICE mode, and the bench pays it 1024 times.
