# Ring bench at ss and ff

The ring bench fits f(I) and vring(I) to eight ring transients spread from band 0, fine 0 to band
31, fine 1023, and reads every band end and the fine sweep from DC operating points of the DAC
through that fit. It replaced a bench that ran both fine ends of every band as whole-IP
transients, which never finished at ss and ff in the `signoff run` of commit 6e15106: at ss the
top bands of the 64-band bank left the DAC's headroom and their current fell with the fine code,
and at ff the DC fine sweep needed gmin stepping at every code.

At ss the first run of the new bench (schematic, this bank) stopped in its own check. The first
DC pass held vring at a fixed 1.4 V, where band 31 at full fine code draws 153.8 uA, 3.9 % more
than the 148.1 uA that the ring transient of that code gives at its own vring of 1.564 V, so the
current lay outside the fit. The DAC's output current falls by that much over the 164 mV, which
is the DAC's output resistance (about 29 kOhm at 150 uA) and not the ring. The first pass now
holds vring at the ring transients' vring, interpolated over the codes, and the second at the
fitted vring(I). The fit itself was good at ss: 0.074 % rms leave-one-out error, and -0.087 %
and -0.91 mV at the two points left out.

At ff the DC points of the band-end decks all fall back to gmin stepping because of the kit's
models at -40 C (see `ring-bench-dc-sweep.md`), so the bench sweeps them by continuation there,
which is the cheaper of the two ways at that temperature. The fine sweep, which took 28 minutes
at ff in the `.ci/run` of 76e9809, now comes from the DAC basis (`dac-basis-sweep.md`), whose nodesets converge
without stepping at ff. The new bench has not yet been run through at ss
and ff.
