* Yamtick bench fixture: the analog supplies, enable and code drivers, IP and mixer load

* supplies through their source resistance, vdda and vddb each moved by its own shift
Vdda_src vdda_src 0 {vdd + vdda_shift}
Rdda vdda_src vdda 1
Vddb_src vddb_src 0 {vdd + vddb_shift}
Rddb vddb_src vddb 1

* The logic's supply vddd, the reference clock and the counter enable's driver are in
* benches/clock.spice, which yt_fixture includes before this file.

* enable and code drivers, kit buffers on vddd as the logic's own output cells
Xen_bias den_bias 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_1
Xen_dac den_dac 0 0 vddd vddd en_dac sky130_fd_sc_hd__buf_1
Xd_pvt0 dpvt0 0 0 vddd vddd pvt0 sky130_fd_sc_hd__buf_1
Xd_pvt1 dpvt1 0 0 vddd vddd pvt1 sky130_fd_sc_hd__buf_1
Xd_pvt2 dpvt2 0 0 vddd vddd pvt2 sky130_fd_sc_hd__buf_1
Xd_coarse0 dcoarse0 0 0 vddd vddd coarse0 sky130_fd_sc_hd__buf_1
Xd_coarse1 dcoarse1 0 0 vddd vddd coarse1 sky130_fd_sc_hd__buf_1
Xd_coarse2 dcoarse2 0 0 vddd vddd coarse2 sky130_fd_sc_hd__buf_1
Xd_coarse3 dcoarse3 0 0 vddd vddd coarse3 sky130_fd_sc_hd__buf_1
Xd_coarse4 dcoarse4 0 0 vddd vddd coarse4 sky130_fd_sc_hd__buf_1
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

* IP
Xana vdda vddb 0 en_bias en_dac en_count ref pvt0 pvt1 pvt2
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ lsb0 lsb1 lsb2 lsb3 lsb4
+ state0 state1 state2 count0 count1 count2 count3 count4 lo vring vbp yt_analog

* mixer switch as the LO load, about 30 fF of gate, its channel at the mixer's ground-referenced bias
Xmixer mix_rf lo mix_if 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Rmix_rf mix_rf 0 50
Rmix_if mix_if 0 1k
