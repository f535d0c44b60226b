* Bias and DAC alone with every code driven by a kit buffer, stepped once at t_step with edges of
* t_edge: band_from, fine_from and pvt_from before the step, band_to, fine_to and pvt_to after it.
* vring drives the fitted ring load (ring_a, ring_vt, ring_b) and the ring's own decoupling
* capacitor (decap_w by decap_l).

* supplies
Vdda_src vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Vddd_src vddd_src 0 {vdd}
Rddd vddd_src vddd 1

* enables
Vden_bias den_bias 0 {vdd}
Vden_dac den_dac 0 {vdd}
Xd_en_bias den_bias 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_1
Xd_en_dac den_dac 0 0 vddd vddd en_dac sky130_fd_sc_hd__buf_1

* trim
Vdpvt0 dpvt0 0 PULSE({vdd * (floor(pvt_from / 1) - 2 * floor(pvt_from / 2))} {vdd * (floor(pvt_to / 1) - 2 * floor(pvt_to / 2))} {t_step} {t_edge} {t_edge} 1 2)
Vdpvt1 dpvt1 0 PULSE({vdd * (floor(pvt_from / 2) - 2 * floor(pvt_from / 4))} {vdd * (floor(pvt_to / 2) - 2 * floor(pvt_to / 4))} {t_step} {t_edge} {t_edge} 1 2)
Vdpvt2 dpvt2 0 PULSE({vdd * (floor(pvt_from / 4) - 2 * floor(pvt_from / 8))} {vdd * (floor(pvt_to / 4) - 2 * floor(pvt_to / 8))} {t_step} {t_edge} {t_edge} 1 2)
Xd_pvt0 dpvt0 0 0 vddd vddd pvt0 sky130_fd_sc_hd__buf_1
Xd_pvt1 dpvt1 0 0 vddd vddd pvt1 sky130_fd_sc_hd__buf_1
Xd_pvt2 dpvt2 0 0 vddd vddd pvt2 sky130_fd_sc_hd__buf_1

* band
Vdcoarse0 dcoarse0 0 PULSE({vdd * (floor(band_from / 1) - 2 * floor(band_from / 2))} {vdd * (floor(band_to / 1) - 2 * floor(band_to / 2))} {t_step} {t_edge} {t_edge} 1 2)
Vdcoarse1 dcoarse1 0 PULSE({vdd * (floor(band_from / 2) - 2 * floor(band_from / 4))} {vdd * (floor(band_to / 2) - 2 * floor(band_to / 4))} {t_step} {t_edge} {t_edge} 1 2)
Vdcoarse2 dcoarse2 0 PULSE({vdd * (floor(band_from / 4) - 2 * floor(band_from / 8))} {vdd * (floor(band_to / 4) - 2 * floor(band_to / 8))} {t_step} {t_edge} {t_edge} 1 2)
Vdcoarse3 dcoarse3 0 PULSE({vdd * (floor(band_from / 8) - 2 * floor(band_from / 16))} {vdd * (floor(band_to / 8) - 2 * floor(band_to / 16))} {t_step} {t_edge} {t_edge} 1 2)
Vdcoarse4 dcoarse4 0 PULSE({vdd * (floor(band_from / 16) - 2 * floor(band_from / 32))} {vdd * (floor(band_to / 16) - 2 * floor(band_to / 32))} {t_step} {t_edge} {t_edge} 1 2)
Xd_coarse0 dcoarse0 0 0 vddd vddd coarse0 sky130_fd_sc_hd__buf_1
Xd_coarse1 dcoarse1 0 0 vddd vddd coarse1 sky130_fd_sc_hd__buf_1
Xd_coarse2 dcoarse2 0 0 vddd vddd coarse2 sky130_fd_sc_hd__buf_1
Xd_coarse3 dcoarse3 0 0 vddd vddd coarse3 sky130_fd_sc_hd__buf_1
Xd_coarse4 dcoarse4 0 0 vddd vddd coarse4 sky130_fd_sc_hd__buf_1

* fine code, thermometer units and binary bits
.param unit_from = {floor(fine_from / 32)} unit_to = {floor(fine_to / 32)}
Vdtherm0 dtherm0 0 PULSE({vdd * (unit_from > 0 ? 1 : 0)} {vdd * (unit_to > 0 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm1 dtherm1 0 PULSE({vdd * (unit_from > 1 ? 1 : 0)} {vdd * (unit_to > 1 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm2 dtherm2 0 PULSE({vdd * (unit_from > 2 ? 1 : 0)} {vdd * (unit_to > 2 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm3 dtherm3 0 PULSE({vdd * (unit_from > 3 ? 1 : 0)} {vdd * (unit_to > 3 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm4 dtherm4 0 PULSE({vdd * (unit_from > 4 ? 1 : 0)} {vdd * (unit_to > 4 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm5 dtherm5 0 PULSE({vdd * (unit_from > 5 ? 1 : 0)} {vdd * (unit_to > 5 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm6 dtherm6 0 PULSE({vdd * (unit_from > 6 ? 1 : 0)} {vdd * (unit_to > 6 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm7 dtherm7 0 PULSE({vdd * (unit_from > 7 ? 1 : 0)} {vdd * (unit_to > 7 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm8 dtherm8 0 PULSE({vdd * (unit_from > 8 ? 1 : 0)} {vdd * (unit_to > 8 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm9 dtherm9 0 PULSE({vdd * (unit_from > 9 ? 1 : 0)} {vdd * (unit_to > 9 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm10 dtherm10 0 PULSE({vdd * (unit_from > 10 ? 1 : 0)} {vdd * (unit_to > 10 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm11 dtherm11 0 PULSE({vdd * (unit_from > 11 ? 1 : 0)} {vdd * (unit_to > 11 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm12 dtherm12 0 PULSE({vdd * (unit_from > 12 ? 1 : 0)} {vdd * (unit_to > 12 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm13 dtherm13 0 PULSE({vdd * (unit_from > 13 ? 1 : 0)} {vdd * (unit_to > 13 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm14 dtherm14 0 PULSE({vdd * (unit_from > 14 ? 1 : 0)} {vdd * (unit_to > 14 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm15 dtherm15 0 PULSE({vdd * (unit_from > 15 ? 1 : 0)} {vdd * (unit_to > 15 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm16 dtherm16 0 PULSE({vdd * (unit_from > 16 ? 1 : 0)} {vdd * (unit_to > 16 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm17 dtherm17 0 PULSE({vdd * (unit_from > 17 ? 1 : 0)} {vdd * (unit_to > 17 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm18 dtherm18 0 PULSE({vdd * (unit_from > 18 ? 1 : 0)} {vdd * (unit_to > 18 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm19 dtherm19 0 PULSE({vdd * (unit_from > 19 ? 1 : 0)} {vdd * (unit_to > 19 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm20 dtherm20 0 PULSE({vdd * (unit_from > 20 ? 1 : 0)} {vdd * (unit_to > 20 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm21 dtherm21 0 PULSE({vdd * (unit_from > 21 ? 1 : 0)} {vdd * (unit_to > 21 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm22 dtherm22 0 PULSE({vdd * (unit_from > 22 ? 1 : 0)} {vdd * (unit_to > 22 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm23 dtherm23 0 PULSE({vdd * (unit_from > 23 ? 1 : 0)} {vdd * (unit_to > 23 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm24 dtherm24 0 PULSE({vdd * (unit_from > 24 ? 1 : 0)} {vdd * (unit_to > 24 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm25 dtherm25 0 PULSE({vdd * (unit_from > 25 ? 1 : 0)} {vdd * (unit_to > 25 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm26 dtherm26 0 PULSE({vdd * (unit_from > 26 ? 1 : 0)} {vdd * (unit_to > 26 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm27 dtherm27 0 PULSE({vdd * (unit_from > 27 ? 1 : 0)} {vdd * (unit_to > 27 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm28 dtherm28 0 PULSE({vdd * (unit_from > 28 ? 1 : 0)} {vdd * (unit_to > 28 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm29 dtherm29 0 PULSE({vdd * (unit_from > 29 ? 1 : 0)} {vdd * (unit_to > 29 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm30 dtherm30 0 PULSE({vdd * (unit_from > 30 ? 1 : 0)} {vdd * (unit_to > 30 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb0 dlsb0 0 PULSE({vdd * (floor(fine_from / 1) - 2 * floor(fine_from / 2))} {vdd * (floor(fine_to / 1) - 2 * floor(fine_to / 2))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb1 dlsb1 0 PULSE({vdd * (floor(fine_from / 2) - 2 * floor(fine_from / 4))} {vdd * (floor(fine_to / 2) - 2 * floor(fine_to / 4))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb2 dlsb2 0 PULSE({vdd * (floor(fine_from / 4) - 2 * floor(fine_from / 8))} {vdd * (floor(fine_to / 4) - 2 * floor(fine_to / 8))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb3 dlsb3 0 PULSE({vdd * (floor(fine_from / 8) - 2 * floor(fine_from / 16))} {vdd * (floor(fine_to / 8) - 2 * floor(fine_to / 16))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb4 dlsb4 0 PULSE({vdd * (floor(fine_from / 16) - 2 * floor(fine_from / 32))} {vdd * (floor(fine_to / 16) - 2 * floor(fine_to / 32))} {t_step} {t_edge} {t_edge} 1 2)
Xd_therm0 dtherm0 0 0 vddd vddd therm0 sky130_fd_sc_hd__buf_1
Xd_therm1 dtherm1 0 0 vddd vddd therm1 sky130_fd_sc_hd__buf_1
Xd_therm2 dtherm2 0 0 vddd vddd therm2 sky130_fd_sc_hd__buf_1
Xd_therm3 dtherm3 0 0 vddd vddd therm3 sky130_fd_sc_hd__buf_1
Xd_therm4 dtherm4 0 0 vddd vddd therm4 sky130_fd_sc_hd__buf_1
Xd_therm5 dtherm5 0 0 vddd vddd therm5 sky130_fd_sc_hd__buf_1
Xd_therm6 dtherm6 0 0 vddd vddd therm6 sky130_fd_sc_hd__buf_1
Xd_therm7 dtherm7 0 0 vddd vddd therm7 sky130_fd_sc_hd__buf_1
Xd_therm8 dtherm8 0 0 vddd vddd therm8 sky130_fd_sc_hd__buf_1
Xd_therm9 dtherm9 0 0 vddd vddd therm9 sky130_fd_sc_hd__buf_1
Xd_therm10 dtherm10 0 0 vddd vddd therm10 sky130_fd_sc_hd__buf_1
Xd_therm11 dtherm11 0 0 vddd vddd therm11 sky130_fd_sc_hd__buf_1
Xd_therm12 dtherm12 0 0 vddd vddd therm12 sky130_fd_sc_hd__buf_1
Xd_therm13 dtherm13 0 0 vddd vddd therm13 sky130_fd_sc_hd__buf_1
Xd_therm14 dtherm14 0 0 vddd vddd therm14 sky130_fd_sc_hd__buf_1
Xd_therm15 dtherm15 0 0 vddd vddd therm15 sky130_fd_sc_hd__buf_1
Xd_therm16 dtherm16 0 0 vddd vddd therm16 sky130_fd_sc_hd__buf_1
Xd_therm17 dtherm17 0 0 vddd vddd therm17 sky130_fd_sc_hd__buf_1
Xd_therm18 dtherm18 0 0 vddd vddd therm18 sky130_fd_sc_hd__buf_1
Xd_therm19 dtherm19 0 0 vddd vddd therm19 sky130_fd_sc_hd__buf_1
Xd_therm20 dtherm20 0 0 vddd vddd therm20 sky130_fd_sc_hd__buf_1
Xd_therm21 dtherm21 0 0 vddd vddd therm21 sky130_fd_sc_hd__buf_1
Xd_therm22 dtherm22 0 0 vddd vddd therm22 sky130_fd_sc_hd__buf_1
Xd_therm23 dtherm23 0 0 vddd vddd therm23 sky130_fd_sc_hd__buf_1
Xd_therm24 dtherm24 0 0 vddd vddd therm24 sky130_fd_sc_hd__buf_1
Xd_therm25 dtherm25 0 0 vddd vddd therm25 sky130_fd_sc_hd__buf_1
Xd_therm26 dtherm26 0 0 vddd vddd therm26 sky130_fd_sc_hd__buf_1
Xd_therm27 dtherm27 0 0 vddd vddd therm27 sky130_fd_sc_hd__buf_1
Xd_therm28 dtherm28 0 0 vddd vddd therm28 sky130_fd_sc_hd__buf_1
Xd_therm29 dtherm29 0 0 vddd vddd therm29 sky130_fd_sc_hd__buf_1
Xd_therm30 dtherm30 0 0 vddd vddd therm30 sky130_fd_sc_hd__buf_1
Xd_lsb0 dlsb0 0 0 vddd vddd lsb0 sky130_fd_sc_hd__buf_1
Xd_lsb1 dlsb1 0 0 vddd vddd lsb1 sky130_fd_sc_hd__buf_1
Xd_lsb2 dlsb2 0 0 vddd vddd lsb2 sky130_fd_sc_hd__buf_1
Xd_lsb3 dlsb3 0 0 vddd vddd lsb3 sky130_fd_sc_hd__buf_1
Xd_lsb4 dlsb4 0 0 vddd vddd lsb4 sky130_fd_sc_hd__buf_1

Xbias vdda 0 en_bias pvt0 pvt1 pvt2 vbp yt_bias
Xdac vdda 0 vbp en_dac pvt0 pvt1 pvt2
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ lsb0 lsb1 lsb2 lsb3 lsb4
+ vring yt_dac

* wire loads of the top level
Cw_vbp vbp 0 20f
Cw_vring vring 0 15f

* ring load through a sense source, and the ring's vring capacitor
Vring_sense vring ring 0
Bring ring 0 I = {ring_a} * pow(max(v(ring) - {ring_vt}, 0), {ring_b})
Xdecap vring 0 sky130_fd_pr__cap_mim_m3_1 w={decap_w} l={decap_l}
