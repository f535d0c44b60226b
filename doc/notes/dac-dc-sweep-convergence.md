# DC sweep of the fine code: convergence and cost

The `dac` bench solves the bias and the DAC with vring held by a source, once at every fine code
and now at the 75 basis and check codes of `dac-basis-sweep.md`. The first such sweep (the fine sweep of the `ring` bench) needed gmin stepping at every code at ff, and
a scratch copy of it took about 12 minutes for 265 codes. Three causes were found in scratch decks
of bias and DAC with vring held near its operating point, band 16.

## Kit NMOS at Vds = 0 in the cold

An `nfet_01v8` of l=0.15 with a finger of 0.84 um or wider does not converge at Vds = 0 with its
gate high at -40 C (and at tt and -20 C). A single such device with nothing else on its drain took
about 700 Newton iterations and gmin stepping for four points of a sweep at ff, while widths of
0.42 to 0.65 um, or l=0.18 and longer, converged without stepping. `nfet_01v8_lvt` at w=2 fails
the same way up to l=0.18 once every point starts from scratch (below), and converges at l=0.2
and l=0.25. Every driver inverter of the fine bank whose output sits low is in that state. The
fine-bank NMOS drivers now use l=0.18 (w=1) and l=0.25 (lvt, w=2), and the DAC's enable inverter
(w=2) l=0.18. Before the lvt change, a cold operating point at ff needed gmin stepping whatever
its starting point; after it, none did.

## HSPICE compatibility solves each DC point from scratch

The kit is run with `ngbehavior=hsa`, which signoff and `yt_setup` both set. In that mode ngspice
runs a full operating point, from its junction defaults, at every point of a `dc` sweep instead of
starting from the previous point, so the sweep gives no continuation from one code to the next.
Five points of an unchanged circuit (bias, enable inverter, header and plain cell) took 70 Newton
iterations with `hsa` and 28 without. From that cold start the dump amplifier's loop (loop gain
near 12000 at tt, 167 in the pair stage and 71 in the sink stage, at code 500) often failed to
converge directly, and 76 of 256 codes at tt needed dynamic gmin stepping (60 s for the 256 codes).

The bench therefore first solves an operating point at fine code 512, starting from guesses taken
at tt, and passes its bias, amplifier, divider and stack voltages to the later operating points as
`.nodeset` values (`benches/dac_sweep_fixture.spice`, through `yt_dac_basis` in `benches/lib.sh`,
which the `ring` bench's fine sweep uses too). They start every code's operating point close to its solution. With
nodesets written as fixed offsets from a tt point, ff took 38 iterations a code; with the corner's
own operating point, 13 (scratch sweeps of 32 codes). Lowering the amplifier's gain was tried
instead: a short load (w=1.75 l=0.5) let its current exceed the tail, which latched vdump near
0.2 V, and a short pair and sink moved vdump 157 mV away from vring. The amplifier keeps its sizes.

| Corner | Codes stepped (gmin or source) | fine_step_min_na | Run |
|---|---|---|---|
| tt | 0 of 1024 | 5.095 | `benches/dac.sh` at tt, schematic, through signoff and again outside it |
| ss | 0 of 1024 | 5.204 | `benches/dac.sh` at ss through signoff, schematic, with the lvt drivers at l=0.18 and tt-offset nodesets |
| ff | 0 of 1024 | 4.774 | `benches/dac.sh` at ff outside signoff (signoff's ff header), schematic |

The basis runs, an `op` at each of 75 codes in a control loop from the same nodesets, needed no
stepping at tt, ss, ff or in any of the 30 mismatch samples at tt (`dac-basis-sweep.md`).

## Tolerance

Converged is not the same as exact here. With ngspice's default reltol of 1e-3 the current
through the vring source (about 110 uA) may stop within about 100 nA, and in 4 of 29 mismatch
samples some codes stopped about 7 nA off, which read as negative carries. The sweep ran with
`reltol=1e-5`, which removed them in the one sample rerun (see `dac-binary-divider.md`), and the
basis runs keep it, since the table's shares come from differences of a few nA.

## Cost

A cold operating point at every code is the cost of the HSPICE mode. The full sweep paid it 1024
times, about 15 Newton iterations each at tt. One tt run through signoff took 110 s of user time,
and a rerun of its sweep deck spent 97.5 s in the DC analysis (about 6 ms an iteration), on a
machine with a load of 8 to 12 on 8 cores. The bench now pays it 75 times. An `op` in a control
loop took about 31 iterations a code (mismatch sample 6 at tt), twice what a point of the `dc`
sweep took, which we have not traced. A tt run takes 26.6 s of user time (`dac-basis-sweep.md`).
