* Ring with its loads on a DC current, for the phase-noise bench

* The DAC is a current source: an ideal current in parallel with the DAC's output
* capacitance and conductance, measured at the target code at the corner.
* ref is held low, so the samplers track and load the taps as between edges. The decks
* load lo with the mixer switch.
.subckt pn_ring vring vddb lo ring_current=90u dac_cap=400f dac_res=1g
Iring 0 vring {ring_current}
Cdac vring 0 {dac_cap}
Rdac vring 0 {dac_res} noisy=0
Vref ref 0 0

Xosc vring vddb 0 ref ph_buf ph_cnt state0 state1 state2 yt_osc
Xcounter vddb 0 ph_cnt 0 ref count0 count1 count2 count3 count4 yt_counter
Xbuffer vddb 0 ph_buf lo yt_buffer

* wire loads of the analog top level
Cw_vring vring 0 15f
Cw_ph_buf ph_buf 0 3f
Cw_ph_cnt ph_cnt 0 5f

.ends pn_ring

* buffer and counter supply through its source resistance
Vddb_src vddb_src 0 {vdd}
Rddb vddb_src vddb 1
