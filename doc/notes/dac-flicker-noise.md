# DAC output noise below 1 MHz

## Design

Every current cell of `yt_dac` (plain, coarse and the 64 fine devices) now takes its gate from
vbpf, which a 315 kOhm kit resistor (Xfilt, xhigh_po w=0.69 l=100) feeds from the bias's vbp.
With the cells' own gate capacitance (about 40 pF, from vbpf's 13 us decay in a start-up run at
tt) it puts a pole near 12 kHz between the bias and the cells. A small transmission gate (Xbypn
and Xbypp, w=1) shorts Xfilt whenever tmr is low. tmr is low while the DAC is disabled and for a timer period after en rises (Xtmrsrc charges
an 8 x 8 um gate from vdac with a current set by vbp). A detector on each coarse bit empties tmr
while the bit differs from its delayed copy, so the period starts again at every coarse step. tmr
reaches 0.9 V 11.4, 14.8 and 22.1 us after a coarse step at ff, tt and ss. In that way
vbpf follows the bias as fast as vbp did before, through start-up and through the coarse cells'
kicks, and the filter is in place whenever the code holds its band. `yt_bias` is unchanged.

## Where the noise came from

The DAC's noise current into vring was split by generator with `.noise` on a scratch copy of the
`pn` bench's DAC deck (bias and DAC, vring held at 1.3274 V, band 15, fine 578, tt, schematic,
no KLU). ngspice lists each device's output noise and its parts (`.1overf`, `.id` and so on) as
vectors of the noise plot, which the scratch script summed by group. Figures are in pA/sqrt(Hz).

| Group | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|
| total | 69.2 | 16.0 | 5.72 | 4.59 |
| bias (Xref, Xmir, Xn1, Xn2) | 69.0 | 14.1 | 2.37 | 0.35 |
| plain and coarse cells | 5.3 | 4.5 | 4.37 | 4.36 |
| fine units | 2.5 | 5.9 | 2.71 | 1.10 |
| flicker parts of every device | 46.4 | 4.5 | 0.42 | 0.10 |

At 100 kHz the bias gives 99% of the power, in the order Xn1 38%, Xref 35%, Xn2 13%, Xmir 13%, and
a little over half of it is thermal noise. All of it reaches vring through vbp multiplied by the
ratio of DAC to reference current (about 11 at this code) and by the bias loop's noise gain, and
the 40 pF of cell gates on vbp only filter it above a few hundred kHz (the bias's part falls 4.9
times from 100 kHz to 1 MHz). So the "1/f" slope between 100 kHz and 1 MHz was mostly the bias's
white noise behind that pole, with its flicker on top.
The cells' own flicker was small (plain 0.4% and coarse 0.2% of the power at 100 kHz).
The fine units add a band-pass part: the noise of each unit's lower device moves the node between
its two series devices, which couples into the shared gate through the upper device's gate
capacitance, between the vbp pole and about 1 MHz.

## Attempts

| Attempt | What changed | Figure (scratch `.noise`, tt, pA/sqrt(Hz) at 100 kHz, 1 MHz) | Why kept or dropped |
|---|---|---|---|
| 1 | Xfilt l=76 (240 kOhm), every cell on vbpf | 15.4, 7.6 (band 11, fine 692, vring 1.3787 V, against 63.7, 14.7) | kept as the direction |
| 2 | as 1, coarse cells left on vbp | 22.1, 13.8 (band 11) | coarse cells carry bias noise unfiltered |
| 3 | Xfilt l=40 and l=150 | 23.9, 7.75 and 10.8, 7.57 (band 11) | l=100 chosen between noise and settling |
| 4 | Xfilt l=100, bypass timed from en (w=1 switches, 5 x 5 um timer gate, opens about 6.5 us after en_dac) | start-up from en_dac to 0.2 % 30.2 us at tt: the bias is still settling when the bypass opens, and vbpf's 0.9 mV left over decays with 13 us | timer lengthened |
| 5 | timer gate 6 x 6 um | start-up 15.7 us at tt | switches widened |
| 6 | switches w=3 | start-up 13.7, 8.1, 25.2 us at tt, ss, ff | timer lengthened |
| 6a | one NMOS switch, its gate falling slowly from en with a current from holdbn | start-up 48.2 us at tt: the switch loses its drive well before its gate falls | dropped |
| 7 | switches w=3, timer gate 8 x 8 um | start-up 11.3, 8.1, 18.9 us at tt, ss, ff, but a coarse 11 to 12 step leaves 149 nA 2 us later and 66 nA after 10 us, against 3.7 nA and 0.1 nA before | coarse step detector added |
| 8 | as 7 with the coarse step detector | the coarse step recovers as before, but the bypass's opening leaves -71 nA | switches back to w=1 |
| 9 (chosen) | as 8 with w=1 switches | see the results below | |
| 10 | a PMOS gate capacitor of 2500 or 6000 um2 more on vbpf | 10.6, 6.5 and 8.4, 5.5 (band 15, fine 578) | not taken: 36 and 87 % of the fine bank's gate area for 2.0 and 3.4 dB at 1 MHz |

Attempts 4 to 8 used scratch runs of `benches/startup.sh` outside signoff with the kit's corner
models, and of a scratch transient of bias and DAC (vring held at 1.38 V, fine 512, gear
integration, because the trapezoidal rule rings on the held node).

## Results

Noise split of the chosen design, same deck and code as above (pA/sqrt(Hz)):

| Group | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|
| total | 14.2 | 8.2 | 5.35 | 4.58 |
| bias | 11.2 | 0.9 | 0.02 | 0.02 |
| plain and coarse cells | 5.4 | 4.5 | 4.37 | 4.36 |
| fine units | 6.9 | 6.8 | 2.97 | 1.10 |
| flicker parts of every device | 8.1 | 1.0 | 0.32 | 0.10 |

The bias's noise falls by 15.8 dB at 100 kHz and 23.8 dB at 1 MHz, and the flicker parts of all
devices by 15.1 and 12.7 dB. The total falls by 13.8 dB at 100 kHz but only 5.8 dB at 1 MHz,
where the fine units' coupling through vbpf (now flat from the filter's pole to about 1 MHz) and
the thermal noise of the plain and coarse cells remain. Attempt 10 shows what more gate
capacitance on vbpf would buy against that floor.

`pn` bench (`signoff sim signoff/yamtick.toml pn --corner C`, schematic), before from the last CI
run, after from this design:

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| pn_100k_dbc | -48.9 | -62.5 | -49.6 | -63.3 | -48.2 | -61.5 |
| pn_1m_dbc | -81.6 | -87.3 | -82.3 | -87.5 | -80.7 | -87.0 |
| pn_10m_dbc | -110.2 | -110.8 | -110.7 | -111.1 | -109.5 | -110.1 |
| pn_supply_10m_dbc | -110.6 | -111.2 | | -111.6 | | -110.4 |
| pn_white_dbc_1mhz_equiv | -95.5 | -91.4 | | -91.8 | | -90.6 |
| pn_flicker_corner_hz | 23.5 MHz | 1.59 MHz | 18.8 MHz | 1.73 MHz | 27.8 MHz | 1.34 MHz |

The DAC code, its output capacitance (355 fF at tt) and resistance (0.19 MOhm) are unchanged, and
the DC currents are the same to 1 in 10^5 (vbpf carries no DC current), so the ring bench was not
rerun. The fit's white part rises by 4 dB because the remaining noise between 1 and 10 MHz is
flatter, so more of it counts as white.

The `dac` bench at tt (`--samples 0`) gives fine_step_min_na 5.099 (code 944) and
carry_step_min_lsb 1.0205, as before (5.10 and 1.020).

Start-up (`benches/startup.sh`, from en_dac to the ring current within 0.2 %):

| Corner | Before | Now | Run |
|---|---|---|---|
| tt | 8.56 us | 11.28 us | `model` bench at tt (startup_dac_us 11.279, startup_total_us 16.279) |
| ss | 7.79 us | 8.80 us | scratch run outside signoff |
| ff | 15.29 us | 14.16 us | scratch run outside signoff |

The "before" column is scratch runs of the same script on the previous `yt_dac`. At tt the
bypass is still closed when the current comes within 0.2 %, and where the 2.7 us more come from
has not been traced. Both the old and the new runs ring from one time step to the next by up to
0.2 uA for some microseconds after en_dac (the trapezoidal rule at the bench's 50 ns step), which the 0.2 %
window sees.

A coarse step from band 11 to 12 at fine code 512 (scratch transient, vring held at 1.38 V) leaves
this error in the DAC current:

| Corner | 2 us after | 10 us | 20 us | 30 us |
|---|---|---|---|---|
| tt, before | 3.7 nA | -0.1 nA | 0 | 0 |
| tt | 0.6 nA | 0.2 nA | -5.7 nA | -0.2 nA |
| ss | 6.3 nA | 0.2 nA | -16.8 nA | -1.0 nA |
| ff | 0.2 nA | -33.7 nA | -4.6 nA | -2.1 nA |

The late error is the bypass opening again one timer period after the step, at most 34 nA (7 LSB,
270 kHz at ff), and it decays with the filter's 13 us.

The `model` bench at tt gives lock_time_us 43.3 and window_err_khz 78.3 with its own white noise.
With the `pn` profile at tt instead (`yt_model lock` on the bench's bands.txt, aperture 32.684 ps,
start 5 us and tau 1.815 us, beta 0.75466, --pn-dbc -111.417 --flicker-corner 1591145, ratios
5504, 5888 and 6144, seeds 1 to 4, 300 us):

| Profile | lock_time_us | lock_unheld_runs | Largest rms of the 10 us means |
|---|---|---|---|
| before: -115.5 dBc/Hz, corner 23.5 MHz (same bands) | 300 | 12 | no run holds |
| now: -111.4 dBc/Hz, corner 1.59 MHz | 198.7 (ratio 5504, seed 3) | 0 | 24.2 kHz |
| now, white part alone | 300 (ratio 5504, seed 2) | 1 | 8.2 kHz |

At ratios 5888 and 6144 every run locks in 37 to 48 us. At ratio 5504 (860.0 MHz) three of four
runs take 110 to 199 us: the target lies where bands 11 and 12 overlap, and the loop goes back from
acquisition to the band search several times, alternating between the two bands, or locks in band
12 at fine code 135 and loses the lock later. It does so with the white part alone as well, so it
is not set by the DAC's noise.

## Cost

The filter, the bypass and the coarse step detector add 52 transistors and one resistor: Xfilt is
0.69 x 100 um, the timer's gate capacitor 64 um2, the detector's five delay capacitors 4 um2 each,
and the rest minimum or near-minimum devices, about 150 um2 in all, against about 7400 um2 of
cell gate in the DAC. None of them carries static current once tmr has charged (the timer's
source runs out of drain voltage at vdac, and the detector is static CMOS). The supply current of
bias and DAC at band 15, fine 578 is 124.686 uA before and after (operating point of the scratch
deck at tt).

## Open items

- The flicker corner fell from 18.8 to 27.8 MHz to 1.3 to 1.7 MHz, but the total noise at 1 MHz
  fell by only 5.7 to 6.3 dB. More gate capacitance on vbpf (attempt 10) or fine units with less
  coupling into their gate would lower that floor.
- The model does not carry the coarse-step error or the bypass's reopening above, nor the slower
  start-up at tt.
- The lock at ratio 5504 is slow with and without the DAC's noise, and lies with the loop.

## The detector's pull-downs at -40 C

The first loop bench at ff with this DAC stopped at its settling run: the transient gave up 0.7 ps
in with a time step too small, and the same deck with the earlier `yt_dac` ran. The detector's
stacked pull-downs and the bypass's NMOS switch were w=1 l=0.15, the size that the kit's NMOS
model cannot solve at Vds = 0 with its gate high at -40 C (`dac-dc-sweep-convergence.md`), and one
device of every pair sits in that state. They are now l=0.18 like the fine bank's drivers, and the
settling deck at ff runs (its first 0.3 us, scratch rerun of that bench's deck).
