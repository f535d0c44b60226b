* One ring point: frequency and mean vring at a DC current
Xp vring vddb pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}
.ic v(xp.xosc.n1)=0 v(vring)={vring_start}

.control
tran 5p 24n 0 20p
meas tran vring_avg avg v(vring) from=12n to=24n
echo "vring_v = $&vring_avg" > point.meas
wrdata point.wave v(xp.xosc.n1) v(xp.xosc.n2) v(xp.xosc.n3) v(vring)
.endc
.end
