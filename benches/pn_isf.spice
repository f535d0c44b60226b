* Charge kicks: a kicked ring beside an identical reference ring on one time grid

* Both copies share every time step, so the solver's own phase error cancels in their
* difference. The bench adds the kick sources Ikick and Isupply_kick.
Xref vref_ring vddb lo_ref pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}
Xkick vkick_ring vddb lo_kick pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}

* mixer switches as the LO loads
Xmixer_ref mix_rf_ref lo_ref mix_if_ref 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Rmix_rf_ref mix_rf_ref 0 50
Rmix_if_ref mix_if_ref 0 1k
Xmixer_kick mix_rf_kick lo_kick mix_if_kick 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Rmix_rf_kick mix_rf_kick 0 50
Rmix_if_kick mix_if_kick 0 1k

.ic v(xref.xosc.n1)=0 v(vref_ring)={vring_start} v(xkick.xosc.n1)=0 v(vkick_ring)={vring_start}
