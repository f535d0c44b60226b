* Bias and DAC started from discharged nodes into a behavioural ring load on vring.
* The deck sets the supply ramp (t_ramp), the enable instants (t_bias, t_dac), the instant at which
* CONTROL drops both enables (t_off) and those at which they rise again in the sequencer's order
* (t_bias2, t_dac2), the band, the fine code, the PVT trim (pvt), the ring load's fit (ring_a,
* ring_vt, ring_b), the ring's vring capacitor (decap_w by decap_l) and start, the share of the final
* supply and enable levels at time 0 (0 for a start-up, 1 for the settled operating point).

* supplies, ramped from 0 through their source resistance
Vdda_src vdda_src 0 PWL(0 {start * vdd} {t_ramp} {vdd})
Rdda vdda_src vdda 1
Vddd_src vddd_src 0 PWL(0 {start * vdd} {t_ramp} {vdd})
Rddd vddd_src vddd 1

* enables from the logic's sequencer, 200 ps edges on vddd: on, off for a CONTROL write, on again
Ven_bias en_bias_src 0 PWL(0 {start * vdd} {t_bias} {start * vdd} {t_bias + 200p} {vdd} {t_off} {vdd}
+ {t_off + 200p} 0 {t_bias2} 0 {t_bias2 + 200p} {vdd})
Ren_bias en_bias_src en_bias 200
Ven_dac en_dac_src 0 PWL(0 {start * vdd} {t_dac} {start * vdd} {t_dac + 200p} {vdd} {t_off} {vdd}
+ {t_off + 200p} 0 {t_dac2} 0 {t_dac2 + 200p} {vdd})
Ren_dac en_dac_src en_dac 200

* codes preset in reset, at logic levels on vddd
* ngspice drops the braces inside a B-source expression without grouping what they held, so
* each level keeps its own parentheses. Without them pvt0 sat at 3.2 V at trim 4 and lsb0 at 409.6 V
* at fine code 512.
Bpvt0 pvt0_src 0 V = v(vddd) * ({floor(pvt / 1) - 2 * floor(pvt / 2)})
Rpvt0 pvt0_src pvt0 200
Bpvt1 pvt1_src 0 V = v(vddd) * ({floor(pvt / 2) - 2 * floor(pvt / 4)})
Rpvt1 pvt1_src pvt1 200
Bpvt2 pvt2_src 0 V = v(vddd) * ({floor(pvt / 4) - 2 * floor(pvt / 8)})
Rpvt2 pvt2_src pvt2 200
Bcoarse0 coarse0_src 0 V = v(vddd) * ({floor(band / 1) - 2 * floor(band / 2)})
Rcoarse0 coarse0_src coarse0 200
Bcoarse1 coarse1_src 0 V = v(vddd) * ({floor(band / 2) - 2 * floor(band / 4)})
Rcoarse1 coarse1_src coarse1 200
Bcoarse2 coarse2_src 0 V = v(vddd) * ({floor(band / 4) - 2 * floor(band / 8)})
Rcoarse2 coarse2_src coarse2 200
Bcoarse3 coarse3_src 0 V = v(vddd) * ({floor(band / 8) - 2 * floor(band / 16)})
Rcoarse3 coarse3_src coarse3 200
Bcoarse4 coarse4_src 0 V = v(vddd) * ({floor(band / 16) - 2 * floor(band / 32)})
Rcoarse4 coarse4_src coarse4 200
Btherm0 therm0_src 0 V = v(vddd) * ({floor(fine / 32) > 0 ? 1 : 0})
Rtherm0 therm0_src therm0 200
Btherm1 therm1_src 0 V = v(vddd) * ({floor(fine / 32) > 1 ? 1 : 0})
Rtherm1 therm1_src therm1 200
Btherm2 therm2_src 0 V = v(vddd) * ({floor(fine / 32) > 2 ? 1 : 0})
Rtherm2 therm2_src therm2 200
Btherm3 therm3_src 0 V = v(vddd) * ({floor(fine / 32) > 3 ? 1 : 0})
Rtherm3 therm3_src therm3 200
Btherm4 therm4_src 0 V = v(vddd) * ({floor(fine / 32) > 4 ? 1 : 0})
Rtherm4 therm4_src therm4 200
Btherm5 therm5_src 0 V = v(vddd) * ({floor(fine / 32) > 5 ? 1 : 0})
Rtherm5 therm5_src therm5 200
Btherm6 therm6_src 0 V = v(vddd) * ({floor(fine / 32) > 6 ? 1 : 0})
Rtherm6 therm6_src therm6 200
Btherm7 therm7_src 0 V = v(vddd) * ({floor(fine / 32) > 7 ? 1 : 0})
Rtherm7 therm7_src therm7 200
Btherm8 therm8_src 0 V = v(vddd) * ({floor(fine / 32) > 8 ? 1 : 0})
Rtherm8 therm8_src therm8 200
Btherm9 therm9_src 0 V = v(vddd) * ({floor(fine / 32) > 9 ? 1 : 0})
Rtherm9 therm9_src therm9 200
Btherm10 therm10_src 0 V = v(vddd) * ({floor(fine / 32) > 10 ? 1 : 0})
Rtherm10 therm10_src therm10 200
Btherm11 therm11_src 0 V = v(vddd) * ({floor(fine / 32) > 11 ? 1 : 0})
Rtherm11 therm11_src therm11 200
Btherm12 therm12_src 0 V = v(vddd) * ({floor(fine / 32) > 12 ? 1 : 0})
Rtherm12 therm12_src therm12 200
Btherm13 therm13_src 0 V = v(vddd) * ({floor(fine / 32) > 13 ? 1 : 0})
Rtherm13 therm13_src therm13 200
Btherm14 therm14_src 0 V = v(vddd) * ({floor(fine / 32) > 14 ? 1 : 0})
Rtherm14 therm14_src therm14 200
Btherm15 therm15_src 0 V = v(vddd) * ({floor(fine / 32) > 15 ? 1 : 0})
Rtherm15 therm15_src therm15 200
Btherm16 therm16_src 0 V = v(vddd) * ({floor(fine / 32) > 16 ? 1 : 0})
Rtherm16 therm16_src therm16 200
Btherm17 therm17_src 0 V = v(vddd) * ({floor(fine / 32) > 17 ? 1 : 0})
Rtherm17 therm17_src therm17 200
Btherm18 therm18_src 0 V = v(vddd) * ({floor(fine / 32) > 18 ? 1 : 0})
Rtherm18 therm18_src therm18 200
Btherm19 therm19_src 0 V = v(vddd) * ({floor(fine / 32) > 19 ? 1 : 0})
Rtherm19 therm19_src therm19 200
Btherm20 therm20_src 0 V = v(vddd) * ({floor(fine / 32) > 20 ? 1 : 0})
Rtherm20 therm20_src therm20 200
Btherm21 therm21_src 0 V = v(vddd) * ({floor(fine / 32) > 21 ? 1 : 0})
Rtherm21 therm21_src therm21 200
Btherm22 therm22_src 0 V = v(vddd) * ({floor(fine / 32) > 22 ? 1 : 0})
Rtherm22 therm22_src therm22 200
Btherm23 therm23_src 0 V = v(vddd) * ({floor(fine / 32) > 23 ? 1 : 0})
Rtherm23 therm23_src therm23 200
Btherm24 therm24_src 0 V = v(vddd) * ({floor(fine / 32) > 24 ? 1 : 0})
Rtherm24 therm24_src therm24 200
Btherm25 therm25_src 0 V = v(vddd) * ({floor(fine / 32) > 25 ? 1 : 0})
Rtherm25 therm25_src therm25 200
Btherm26 therm26_src 0 V = v(vddd) * ({floor(fine / 32) > 26 ? 1 : 0})
Rtherm26 therm26_src therm26 200
Btherm27 therm27_src 0 V = v(vddd) * ({floor(fine / 32) > 27 ? 1 : 0})
Rtherm27 therm27_src therm27 200
Btherm28 therm28_src 0 V = v(vddd) * ({floor(fine / 32) > 28 ? 1 : 0})
Rtherm28 therm28_src therm28 200
Btherm29 therm29_src 0 V = v(vddd) * ({floor(fine / 32) > 29 ? 1 : 0})
Rtherm29 therm29_src therm29 200
Btherm30 therm30_src 0 V = v(vddd) * ({floor(fine / 32) > 30 ? 1 : 0})
Rtherm30 therm30_src therm30 200
Blsb0 lsb0_src 0 V = v(vddd) * ({floor(fine / 1) - 2 * floor(fine / 2)})
Rlsb0 lsb0_src lsb0 200
Blsb1 lsb1_src 0 V = v(vddd) * ({floor(fine / 2) - 2 * floor(fine / 4)})
Rlsb1 lsb1_src lsb1 200
Blsb2 lsb2_src 0 V = v(vddd) * ({floor(fine / 4) - 2 * floor(fine / 8)})
Rlsb2 lsb2_src lsb2 200
Blsb3 lsb3_src 0 V = v(vddd) * ({floor(fine / 8) - 2 * floor(fine / 16)})
Rlsb3 lsb3_src lsb3 200
Blsb4 lsb4_src 0 V = v(vddd) * ({floor(fine / 16) - 2 * floor(fine / 32)})
Rlsb4 lsb4_src lsb4 200

Xbias vdda 0 en_bias pvt0 pvt1 pvt2 vbp yt_bias
Xdac vdda 0 vbp en_dac pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3 therm4
+ therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17
+ therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring yt_dac

* wire loads of yt_analog between the blocks
Cw_vbp vbp 0 4f
Cw_vring vring 0 4f

* ring load: its current against vring as fitted at the corner, through a sense source
Vring_sense vring ring 0
Bring ring 0 I = {ring_a} * pow(max(v(ring) - {ring_vt}, 0), {ring_b})
* vring decoupling of yt_osc
Xcdec vring 0 sky130_fd_pr__cap_mim_m3_1 w={decap_w} l={decap_l}
