* Charge kicks: a kicked ring beside an identical reference ring on one time grid

* Both copies share every time step, so the solver's own phase error cancels in their
* difference; the kick sources Ikick and Isupply_kick come from the bench.
Xref vref_ring vddb pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}
Xkick vkick_ring vddb pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}
.ic v(xref.xosc.n1)=0 v(vref_ring)={vring_start} v(xkick.xosc.n1)=0 v(vkick_ring)={vring_start}
