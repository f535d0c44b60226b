* Counter timing: the oscillator with its counter and buffer as yt_analog connects them, vring fed
* by the ring's own current at a point near the target, and ref at ref_period, so that from one ref
* edge to the next the sampled position steps about 0.4 sextant through the counter's four-cycle
* pattern of 24 sextants. The bias and DAC are left out: the ring's timing depends on its current
* alone, and the DAC is a current source whose 0.15 to 0.21 MOhm output resistance moves that
* current by under 0.1 % for the few mV of vring ripple.
* Parameters: i_ring (A), ref_period and stop_time (s); benches/clock.spice gives vddd, ref and
* the counter enable's buffer.

* vddb through its source resistance, as in the fixture
Vddb_src vddb_src 0 {vdd}
Rddb vddb_src vddb 1

* the DAC's current at the ring point
Idac 0 vring {i_ring}

* counter enabled at 0.5 to 0.6 ns, after the operating point (doc/notes/count-point-op.md)
Vden_count den_count 0 PWL(0 0 0.5n 0 0.6n {vdd})

Xosc vring vddb 0 ref ph_buf ph_cnt state0 state1 state2 yt_osc
Xcounter vddb 0 ph_cnt en_count ref count0 count1 count2 count3 count4 yt_counter
Xbuffer vddb 0 ph_buf lo yt_buffer

* the wire loads that yt_analog gives these nets
Cw_vring vring 0 4f
Cw_ph_buf ph_buf 0 1f
Cw_ph_cnt ph_cnt 0 2f

* the mixer switch as the LO load, as in the fixture
Xmixer mix_rf lo mix_if 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Rmix_rf mix_rf 0 50
Rmix_if mix_if 0 1k

.csparam ref_period={ref_period}
.csparam ref_high={ref_period / 2 - 150p}
.csparam ref_level={vdd}
.csparam stop_time={stop_time}

.control
* the clock's 40 MHz ref source at the run's period, with the same edges
alter @vref_src[pulse] = [ 0 $&ref_level 0 150p 150p $&ref_high $&ref_period ]
save v(xosc.refn) v(xosc.refp) v(xosc.sample1) v(xosc.sample2) v(xosc.sample3) v(xosc.hold1)
+ v(xosc.hold2) v(xosc.hold3) v(state2) v(state1) v(state0) v(count4) v(count3) v(count2) v(count1)
+ v(count0) v(lo)
tran 5p $&stop_time 0 20p
wrdata counter_timing.wave v(xosc.refn) v(xosc.refp) v(xosc.sample1) v(xosc.sample2)
+ v(xosc.sample3) v(xosc.hold1) v(xosc.hold2) v(xosc.hold3)
+ v(state2) v(state1) v(state0) v(count4) v(count3) v(count2) v(count1) v(count0) v(lo)
.endc
.end
