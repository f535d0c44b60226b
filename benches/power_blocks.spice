* Yamtick analog top level with a zero-volt source in each block's supply pin, for power by block
* Every source hangs from the IP's own vdda, vddb or vring net, so no block feeds another. yt_osc_blocks
* is the drawn yt_osc with the supply pins of its devices split by block (benches/power_blocks.sh).

.subckt yt_analog vdda vddb vss en_bias en_dac en_count ref pvt0 pvt1 pvt2
+ coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ lsb0 lsb1 lsb2 lsb3 lsb4
+ state0 state1 state2 count0 count1 count2 count3 count4 lo vring vbp

* bias and DAC on vdda, the DAC's output into vring
Vbias_supply vdda vdda_bias 0
Xbias vdda_bias vss en_bias pvt0 pvt1 pvt2 vbp yt_bias
Vdac_supply vdda vdda_dac 0
Xdac vdda_dac vss vbp en_dac pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring_dac yt_dac
Vdac_out vring_dac vring 0

* ring and the first stage of every tap on vring
Vring_ring vring vring_ring 0
Vring_sampler vring vring_sampler 0
Vring_buffer vring vring_buffer 0
Vring_counter vring vring_counter 0
Vring_dummy vring vring_dummy 0

* oscillator's vddb by block
Vosc_sampler vddb vddb_sampler 0
Vosc_hold vddb vddb_hold 0
Vosc_flop vddb vddb_flop 0
Vosc_ref vddb vddb_ref 0
Vosc_buffer vddb vddb_buffer_tap 0
Vosc_counter vddb vddb_counter_tap 0
Vosc_dummy vddb vddb_dummy 0
Xosc vring vddb vss ref ph_buf ph_cnt state0 state1 state2
+ vring_ring vring_sampler vring_buffer vring_counter vring_dummy
+ vddb_sampler vddb_hold vddb_flop vddb_ref vddb_buffer_tap vddb_counter_tap vddb_dummy yt_osc_blocks

* counter and buffer
Vcounter_supply vddb vddb_counter 0
Xcounter vddb_counter vss ph_cnt en_count ref count0 count1 count2 count3 count4 yt_counter
Vbuffer_supply vddb vddb_buffer 0
Xbuffer vddb_buffer vss ph_buf lo yt_buffer

* wire loads as in ip/analog.spice
Cw_vbp vbp vss 4f
Cw_vring vring vss 4f
Cw_ph_buf ph_buf vss 1f
Cw_ph_cnt ph_cnt vss 2f
.ends yt_analog
