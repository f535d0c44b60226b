* Counter run: the ring's counter tap clocks yt_counter, and ref samples the ring and retimes the
* count at ref_period, which the bench sets so that the sampled position steps about 0.4 sextant
* through the counter's four-cycle pattern from one ref edge to the next.
.csparam ref_period={ref_period}
.csparam ref_high={ref_period / 2 - 150p}
.csparam ref_level={vdd}
.csparam stop_time={stop_time}

.control
* the fixture's 40 MHz ref source at the run's period, with the same edges
alter @vref_src[pulse] = [ 0 $&ref_level 0 150p 150p $&ref_high $&ref_period ]
tran 5p $&stop_time 0 20p
wrdata counter.wave v(xana.xosc.refn) v(xana.xosc.refp) v(xana.xosc.sample1) v(xana.xosc.sample2)
+ v(xana.xosc.sample3) v(xana.xosc.hold1) v(xana.xosc.hold2) v(xana.xosc.hold3)
+ v(state2) v(state1) v(state0) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
