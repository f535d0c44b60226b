# Phase noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's
phase noise is an estimate from simulated sensitivities and device noise, never a simulated
spectrum. We measure the impulse sensitivity function (ISF) of a ring node with small charge
kicks in one transient, take every device's noise current from `.noise` with the ring frozen at
points of its cycle, and combine the two with the linear time-variant model of "A General Theory
of Phase Noise in Electrical Oscillators" (its sections on the impulse sensitivity function and
on cyclostationary noise sources). The DAC and bias act through the ring's gain df/dI. The `pn`
bench (`benches/pn.sh`) does all of this at one corner and reads whatever `ip/yt_osc.spice` holds,
so a new ring is measured as it lands.

## Operating point

The ring runs as the whole `yt_osc` with its real loads: the taps, the samplers tracking (ref is
held low, as between reference edges), the counter switched off as in tracking, and the buffer
driving the mixer switch. It is fed by a DC current through the DAC's output impedance rather than
by the DAC itself, because the DAC's nearly 400 devices would triple the device count of the kick
run.

1. Two ring transients at 80 and 100 uA give f(I) and vring(I). The current for 920 MHz and the
   gain df/dI come from the line through them (`ring_current_ua`, `ring_gain_mhz_per_ua`).
2. Bias and DAC alone, with vring held at that point's voltage, give a linear model of the cell
   currents from three operating points, and from it the band and fine code for that current
   (`dac_band`, `dac_fine`, `dac_error_pct`). At that code we take the DAC's noise current into
   vring by `.noise`, its output capacitance by an AC analysis at 100 MHz (`dac_cap_ff`) and its
   output resistance from a 50 mV step of vring (`dac_res_mohm`).
3. Every later ring deck (`benches/pn_ring.spice`) feeds the ring from an ideal current in
   parallel with that capacitance and resistance, the current raised by what the resistance takes
   at vring. A ring point at this current checks the frequency (`f_target_point_mhz`).

## Impulse sensitivity

One transient (`benches/pn_isf.spice`) holds two identical rings on one time grid, so the
solver's own phase error cancels in their difference. One of them gets 20 triangular current
pulses of 2 fC and 20 ps into node n1, one every 6 1/20 cycles, so that they step through the
cycle. A kick of 4 fC follows, then after 6 whole cycles one more of 2 fC, which lands next to it
in phase, and last a kick of 2 fC into vring. The delay of the kicked ring's crossings against the
reference gives each kick's phase shift (`isf kicks`). A kick of 2 fC is about 8% of the charge
that a ring node swings (qmax below).

A kick has a fast part, within the first cycle, and a slow part. Charge that ends on vring
changes the ring frequency until vring recovers, with a time constant of one to four cycles (the
ring's dynamic resistance against the 0.5 to 1.1 pF on vring, of which the DAC's output
capacitance is the larger part). That tail is a real part of the node's sensitivity. It is
integrated at every offset below the vring pole (40 to 170 MHz over the corners, from the tail
ratios below), so it counts nearly fully at 10 MHz. Six cycles do not quite let it
settle, so the tool fits one geometric decay ratio a cycle over all kicks (`tail_ratio`) and adds
the rest of each tail to the last cycle's delay. `tail_pct` is the largest such rest against the
largest shift. On a synthetic waveform whose tail a slot leaves 4% short, the tool test holds the
ISF's rms within 1% of that of its exact samples.

The vring kick checks the supply sensitivity 2 pi df/dI that the combination uses for vring
(`supply_rad_per_fc` against `supply_isf_model_rad_per_fc`). For the kick of twice the charge,
`linearity_error_pct` is its phase shift per charge less the ISF at its phase, against the ISF's
peak. The ISF there is interpolated between the companion kick and its neighbour. Where the kick
lands is not chosen, so the check is weak if it lands where the ISF is small.

Only n1 is kicked. The three ring nodes are alike by construction, and their ISFs are taken as
n1's moved by the measured lag of each node's waveform (2/3 and 1/3 of a cycle). That symmetry is
not checked by kicks into n2 or n3.

`gamma_rms` and `gamma_dc` are the ISF scaled by qmax, the node capacitance (an AC analysis of the
frozen n1 at 1 GHz, averaged over the cycle) times the swing of n1. They include the vring tail,
which is why `gamma_dc` is large. The phase noise uses the ISF in rad/C directly and does not
need qmax.

## Noise sources

The ring is frozen at 24 points spread uniformly over the last cycle of the ring point at the
target current: n1, n2, n3 and vring are held by sources at their sampled voltages, each through
a zero-volt sense (`benches/pn_frozen.spice`). `.noise` at 100 kHz, 1, 10 and 100 MHz gives the
noise current into each held node, by generator. A generator that reaches two held nodes (a ring
PMOS between vring and its node) moves charge from one to the other and weighs by the difference
of their ISFs. One that reaches a single held node weighs by that node's ISF, and vring's ISF is
2 pi df/dI. The KLU solver is not used in these decks, because it breaks `.noise`. The frozen
deck leaves lo without the mixer switch, which cannot reach a held node. At ff the kit's model
gives that switch's thermal noise as nan, and a nan voids the whole analysis.

With the ISF h(x) in rad/C and single-sided noise current densities S(x) in A^2/Hz, at offset f:

| Part | Single-sideband noise |
|---|---|
| ring, white | sum over generators of mean(h^2 S) / (2 (2 pi f)^2) |
| ring, flicker | sum over generators of mean(h sqrt(S))^2 / (2 (2 pi f)^2) |
| DAC and bias | (2 pi df/dI)^2 S_DAC / (2 (2 pi f)^2) |

The means run over the 24 points of the cycle. `pn_10m_dbc` is the sum at 10 MHz, which the
specification's phase-noise row judges. For the loop model, `pn_white_dbc_1mhz_equiv` and
`pn_flicker_corner_hz` describe a/f^2 + b/f^3 through the totals at 1 and 10 MHz.

## Results

All figures below come from `signoff sim signoff/yamtick.toml pn --corner CORNER` on the
schematic (estimated wire loads). They are estimates, as explained above. The tt run was repeated
after the last change to the bench (a check on the DAC code) and gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring current for 920 MHz (uA) | 90.2 | 92.5 | 88.4 |
| df/dI (MHz/uA) | 7.77 | 7.32 | 8.28 |
| ring point at that current (MHz) | 922.5 | 922.2 | 923.1 |
| DAC code (band, fine) | 11, 692 | 13, 370 | 11, 470 |
| DAC output capacitance (fF) | 462 | 879 | 303 |
| DAC output resistance (MOhm) | 0.18 | 0.12 | 0.21 |
| ISF rms, dc (rad/fC) | 0.0411, 0.0253 | 0.0383, 0.0231 | 0.0415, 0.0266 |
| ISF peak, trough (rad/fC) | 0.081, -0.013 | 0.073, -0.016 | 0.077, -0.012 |
| tail ratio a cycle, rest of tail (%) | 0.61, 5.5 | 0.77, 16.7 | 0.32, 1.8 |
| vring kick against 2 pi df/dI (rad/fC) | 0.0496, 0.0488 | 0.0450, 0.0460 | 0.0462, 0.0520 |
| linearity error of the 4 fC kick (% of peak) | -2.5 | 2.9 | -2.4 |
| gamma_rms, gamma_dc (qmax 26 to 27 fC) | 1.10, 0.68 | 1.04, 0.63 | 1.09, 0.70 |

| Phase noise (dBc/Hz) | tt | ss | ff |
|---|---|---|---|
| total at 10 MHz (`pn_10m_dbc`) | -110.5 | -110.9 | -109.8 |
| ring devices, white, at 10 MHz | -121.4 | -121.1 | -121.0 |
| ring devices, flicker, at 10 MHz | -132.7 | -129.5 | -135.3 |
| DAC and bias at 10 MHz | -110.9 | -111.4 | -110.2 |
| total at 100 kHz | -49.2 | -49.8 | -48.5 |
| total at 1 MHz | -82.2 | -82.8 | -81.2 |
| total at 100 MHz | -131.8 | -132.0 | -131.5 |
| 1/f^2 part at 1 MHz of the fit (`pn_white_dbc_1mhz_equiv`) | -94.9 | -94.9 | -94.9 |
| 1/f^3 corner of the fit (MHz) | 17.6 | 15.3 | 22.4 |

The worst corner is ff at -109.8 dBc/Hz, 24.8 dB inside the specification's -85 dBc/Hz and 19.8
dB inside the stretch row's -90 dBc/Hz. It also meets the -100 dBc/Hz design target and both
parts of its split: the ring devices (-121 dBc/Hz white, -130 to -135 flicker) are well inside
their -103 dBc/Hz, and the DAC and bias (-110 dBc/Hz) are inside their -105 dBc/Hz. `doc/img/phase_noise.png` shows the parts against
offset and the ISF at ff. It is made by `doc/plots.py --pn ff FOLDER` from the bench's run folder.

One run of the bench took 4.0 minutes of wall time at tt (4.6 minutes of CPU over its two
ngspice processes, 3.8 in the repeated run), 3.3 (3.9) at ss and 5.5 (6.6) at ff, on a machine that other benches shared
(load 7 to 13 on 8 cores). The kick run takes most of it (4.5 minutes of wall time at ff, from
the file times of the run folder), and the bench is over its 5 core minutes at ff.

## What sets the figure

The DAC and bias set the figure at every offset and corner, about 10 dB above the ring's own
devices at 10 MHz. At 10 MHz their noise current into vring is mostly the thermal noise of the
DAC's plain and coarse cells. The tables above are for the DAC as it first stood, whose cells took
their gate straight from the bias. Below a few MHz the constant-gm reference's noise then took
over (99% at 100 kHz), because the mirror multiplies it by about ten and the cells' gate
capacitance on vbp filters it only above a few hundred kHz, and the fit put the 1/f^3 corner near
20 MHz. With that profile the loop model never held the lock-time criterion (10 us means with
49 kHz rms).

The cells now take their gate from vbpf, behind a 315 kOhm filter with a pole near 12 kHz, which
is bypassed during start-up and after each coarse step (`dac-flicker-noise.md`). The pn bench then
gives -62.5, -63.3 and -61.5 dBc/Hz at 100 kHz, -87.3, -87.5 and -87.0 at 1 MHz and -110.8,
-111.1 and -110.1 at 10 MHz (tt, ss, ff), a fitted 1/f^2 part of -91.4 to -90.6 dBc/Hz at 1 MHz and
a 1/f^3 corner of 1.3 to 1.7 MHz (`signoff sim ... pn` at each corner on that design). The model
bench now takes that profile at its corner for the lock-time and window runs.

Within the ring the NMOS of the three stages give most of both parts (at ss, -128.1 dBc/Hz white
for each NMOS against -129.8 for each PMOS, and -134.5 flicker for each NMOS against -148.7,
summed per device from the run folder's spectra with the bench's weights). A ring PMOS carries noise current from vring into its node, so the charge that it puts on the node
is taken from vring, and its weight is the difference of the two ISFs, which is small while the
node is high. The rising edges, driven by the starved PMOS from vring, are slow and carry the
ISF's peak, and the falling edges are fast. The ring devices come out about 4 dB below
7.33 kT/P (-117 dBc/Hz at 10 MHz for 124 uW at 920 MHz), the figure usually quoted as the bound
for a ring between voltage rails. A ring fed from a current source need not obey it, because
charge that circulates between vring and a node does not move the phase, but we have not checked
the ring parts against a transient with injected noise.

The linearity errors of 2 to 3% of the ISF's peak include the ISF's interpolation between
neighbouring kicks. The vring kick agrees with 2 pi df/dI within 3% at tt and ss, but reads 11%
lower at ff, which we have not explained. The DAC and bias part uses 2 pi df/dI, so at ff it may
read up to 1 dB high. At ss the rest of the vring tail is 17% of the largest shift, so the
extrapolation matters there. The vring kick checks it, since its shift is almost all tail.

## Pitfalls met while building the bench

- The first kick run at tt ran at 712 MHz instead of 920 MHz. The DAC's output resistance had
  been read from the real part of its admittance at 100 MHz (50 kOhm, the loss of its
  capacitances), and that resistance to ground took 27 uA from the ring. The bench now takes the
  output resistance from a 50 mV step of vring at DC (0.18 MOhm at tt).
- The operating point of `.noise` on the DAC deck did not converge at the default iteration
  limits, although `op` alone converged by gmin stepping, and ngspice went on with the next
  command. `pn_dac.spice` raises the limits, and the bench fails on any log that reports an
  aborted analysis.
- After `op` and `.noise` in one control block, `setplot noise1` selected the integrated noise
  plot. The decks now destroy the earlier plots before each `.noise` and write the plot before
  the integrated one.

## Approximations

- Each device's noise at a frozen point is its stationary noise at that bias. The cyclostationary
  weighting comes from the 24 points, not from a periodic analysis.
- Correlation between generators is ignored, and gate and junction currents into the held gates
  count only where `.noise` gives them a generator that reaches a held node.
- The vring pole filters DAC and bias noise above 40 to 170 MHz. It is ignored, which overstates
  that part at 10 MHz by at most 0.3 dB (at ss).
- The schematic is simulated with its estimated wire loads. The drawn ring is not yet extracted.
