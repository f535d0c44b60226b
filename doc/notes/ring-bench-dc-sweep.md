# DC sweeps of the DAC that need gmin stepping

The ring bench takes the DAC currents at both fine ends of every band from DC sweeps of the bias
and DAC alone (`benches/dac_fixture.spice` with the codes of `benches/codes.spice` on swept
sources). It took every fine code of the target band the same way until the fine sweep moved to
the DAC basis (below). A sweep continues from the previous code's solution, which should make
each code a few Newton iterations. It does not do that reliably.

At -40 C, the temperature of the ff corner, the kit's devices fail Newton's convergence test in
every DC point of any deck with a CMOS gate whose output sits low. A scratch deck of one inverter
(w=1 l=0.15, input high) whose supply is stepped by 0.1 mV needs dynamic gmin stepping at every
point with the tt and the ff models at -40 C, and at no point at -39.7 C or above, so the edge
lies between -39.9 and -39.7 C. The inverter's NMOS alone, or its PMOS alone with a resistor,
converges. None of these changed it: itl2 up to 5000, reltol from 1e-6 to 1e-2, abstol up to
1e-9, vntol up to 1e-4, gmin from 0 to 1e-10, rshunt of 1e12, bypass on or off, and the sparse
solver in place of KLU. Every code of the DAC at ff therefore falls back to gmin stepping. A fine
sweep of band 8 with a ring load took about 0.7 s a code in a scratch run at ff with the machine's
load near 10, so the whole sweep takes 10 to 15 minutes there.

At tt and ss the continuation fails at part of the codes. In scratch sweeps of band 11 at tt over
codes 60 to 90, 8 of 31 codes needed gmin stepping with vring held by a source, and 21 of 31 with
vring moved along the fitted vring(I). At ss, band 8, codes 300 to 310, 2 of 11 failed with vring
held and 6 to 8 of 11 with a resistive or fitted ring load. A sweep in quarter codes failed at
points whose code had not changed since the previous point, so the size of the step is not the
cause, and finer steps or code levels ramped between codes did not help.

A fresh operating point at each code converged far more often than continuation. Over band 11,
codes 60 to 90 at tt, no code needed gmin stepping. In the ring bench at tt (schematic, band 11,
all 1024 codes, vring held) 158 codes still needed it and the sweep took about 0.4 s a code,
against 119 of the first 290 codes and about 0.8 s a code by continuation in an earlier run of
the same bench, both with the machine's load near 10.

## Fine sweep from the DAC basis

The fine sweep no longer solves every code. It runs `yt_dac_basis` of `benches/lib.sh`, the
`dac` bench's deck, at the target band and the band's fitted vring: an operating point at fine
code 512 whose voltages become nodesets, then operating points at the 65 basis codes and 10
check codes of `dac-basis-sweep.md`, and `ringfit bands` reads the 1024-code table built from
them. That deck drives the codes from sources behind 200 Ohm rather than through the kit's
buffers, which changes no DC current into vring. Its nodesets matter at -40 C. A scratch run of
the basis and check codes (49 codes in that form of the basis) on the buffer fixture with a fresh
operating point at each code, at band 8 and vring 1.22 V with the ff models at -40 C and 1.89 V,
needed gmin stepping at 34 of 49 codes and took 79 s, while the `dac` bench at ff needed none.
The bench prints the number of solved codes that needed gmin or source stepping
(`fine_sweep_gmin_codes`) and the largest check error (`basis_check_err_lsb`).

The band-end decks still need gmin stepping at every point at -40 C and continue from the
previous point there, the cheaper of the two ways at that temperature. The next step for them is
to narrow the one-inverter deck down to the model term that sets the edge near -40 C and to take
it up against ngspice, since the simulator, not the circuit, fails there.
