* Yamtick analog top level

.subckt yt_analog vdda vddb vss en_bias en_dac en_count pvt0 pvt1 pvt2 ref
+ coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ lsb0 lsb1 lsb2 lsb3 lsb4
+ state0 state1 state2 count0 count1 count2 count3 count4 lo vring vbp

Xbias vdda vss en_bias pvt0 pvt1 pvt2 vbp yt_bias
Xdac vdda vss vbp en_dac coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring yt_dac
Xosc vring vddb vss ref ph_buf ph_cnt state0 state1 state2 yt_osc
Xcounter vddb vss ph_cnt en_count ref count0 count1 count2 count3 count4 yt_counter
Xbuffer vddb vss ph_buf lo yt_buffer

* wire loads, floorplan estimate
* Bias, DAC and oscillator side by side, the counter and buffer beside their taps. Wires are
* costed at about 0.1 fF/um (nominal area and fringe values of the kit's magic extraction rules).
Cw_vbp vbp vss 4f $ 40 um of met2, bias to DAC
Cw_vring vring vss 4f $ 40 um of 1 um wide met3, DAC to the ring
Cw_ph_buf ph_buf vss 1f $ 10 um of met1 to the buffer input
Cw_ph_cnt ph_cnt vss 2f $ 20 um of met1 to the counter's clock gate
.ends yt_analog
