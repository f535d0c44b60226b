* DAC output: current, noise current and admittance into vring held at the ring's voltage

* Lhold shorts vring to its hold source for the operating point and the noise, and is
* made large for the admittance, which Iprobe then drives.
Vsense vring_sense vhold 0
Vhold vhold 0 {vring_hold}
Lhold vring vring_sense 1p
Hsense dac_noise 0 Vsense 1
Iprobe 0 vring dc 0 ac 1

* The noise analysis's own operating point fails at the default limits, although op
* alone converges by gmin stepping.
.options itl1=500 gminsteps=20
