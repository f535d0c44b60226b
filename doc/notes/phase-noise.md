# Phase noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's
phase noise is an estimate from simulated sensitivities and device noise, never a simulated
spectrum. We measure the impulse sensitivity function (ISF) of a ring node with small charge
kicks in one transient, take every device's noise current from `.noise` with the ring frozen at
points of its cycle, and combine the two with the linear time-variant model of "A General Theory
of Phase Noise in Electrical Oscillators" (its sections on the impulse sensitivity function and
on cyclostationary noise sources). The DAC and
bias act through the ring's gain df/dI. The `pn` bench (`benches/pn.sh`) does all of this at one
corner and reads whatever `ip/yt_osc.spice` holds, so a new ring is measured as it lands.

## Operating point

The ring runs as the whole `yt_osc` with its real loads: the taps, the samplers tracking (ref is
held low, as between reference edges), the counter switched off as in tracking, and the buffer
driving the mixer switch. It is fed by a DC current through the DAC's output impedance rather than
by the DAC itself, because the DAC's 400 devices would make the kick run three times dearer.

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
changes the ring frequency until vring recovers, with a time constant of two to four cycles (the
ring's dynamic resistance against the 0.7 to 1.1 pF on vring, most of it the DAC's output
capacitance). That tail is a real part of the node's sensitivity. It is integrated at every offset
below the vring pole (near 50 MHz), so it counts fully at 10 MHz. Six cycles do not quite let it
settle, so the tool fits one geometric decay ratio a cycle over all kicks (`tail_ratio`) and adds
the rest of each tail to the last cycle's delay. `tail_pct` is the largest such rest against the
largest shift. On a synthetic waveform whose tail is left 4% short, the tool recovers the ISF
within 1% in rms.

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

RESULTS

## What sets the figure

NOTES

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
- The vring pole filters DAC and bias noise above about 50 MHz. It is ignored, which overstates
  that part at 10 MHz by a few tenths of a dB.
- The schematic is simulated with its estimated wire loads. The drawn ring is not yet extracted.
