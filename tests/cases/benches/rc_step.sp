* RC step into the load of LOAD: a deck for the bench library's tests, under two seconds of ngspice
V1 a 0 pulse(0 1 0 10p 10p 5n 10n)
R1 a b 1k
.include LOAD
.control
tran 1p 200n
meas tran vb_final find v(b) at=200n
echo "vb_final = $&vb_final" > rc_step.meas
wrdata rc_step.wave v(b)
.endc
.end
