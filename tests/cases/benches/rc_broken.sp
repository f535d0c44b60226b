* RC step with a node left floating under its capacitor's second pin: ngspice reports a singular
* matrix, so yt_spice voids the run
V1 a 0 pulse(0 1 0 10p 10p 5n 10n)
R1 a b 1k
C1 b c 1p
.control
tran 1p 20n
echo "vb_final = 0" > rc_broken.meas
.endc
.end
