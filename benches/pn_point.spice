* One ring point: frequency and mean vring at a DC current
Xp vring vddb lo pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}

* mixer switch as the LO load
Xmixer mix_rf lo mix_if 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Rmix_rf mix_rf 0 50
Rmix_if mix_if 0 1k
.ic v(xp.xosc.n1)=0 v(vring)={vring_start}

.control
save v(xp.xosc.n1) v(xp.xosc.n2) v(xp.xosc.n3) v(vring)
tran 5p 24n 0 20p
meas tran vring_avg avg v(vring) from=12n to=24n
echo "vring_v = $&vring_avg" > point.meas
wrdata point.wave v(xp.xosc.n1) v(xp.xosc.n2) v(xp.xosc.n3) v(vring)
.endc
.end
