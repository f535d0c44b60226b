* Supply pushing of bias and DAC at one code, vring held where the ring runs
* Each operating point adds a "mode shift current iref" line to pushing_code.txt, where iref is the
* reference diode's current and mode is bias (vbp from the bias), moved (vring where the ring runs
* with vdda moved) or held (vbp at its nominal drop below vdda, leaving the cells' own conductance).

* Vforce holds vbp through Rforce, which is left open while the bias drives vbp.
Vforce vdda vbp_force 1
Rforce vbp_force vbp 1e12

.csparam nominal={vdd}
.csparam shifted={vdd + vdda_shift}
.csparam shift={vdda_shift}
.csparam held={vring}
.csparam moved={vring_moved}
.csparam fine={fine}

.control
echo -n > pushing_code.txt
alter vcode dc = $&fine

* bias drives vbp
alter vdda_src dc = $&nominal
op
let drop = v(vdda) - v(vbp)
set drop = "$&drop"
let current = i(vhold)
let iref = @m.xbias.xref.msky130_fd_pr__pfet_01v8[id]
echo "bias 0 $&current $&iref" >> pushing_code.txt
alter vdda_src dc = $&shifted
op
let current = i(vhold)
let iref = @m.xbias.xref.msky130_fd_pr__pfet_01v8[id]
echo "bias $&shift $&current $&iref" >> pushing_code.txt

* vring where the ring settles with vdda moved
alter vhold dc = $&moved
op
let current = i(vhold)
let iref = @m.xbias.xref.msky130_fd_pr__pfet_01v8[id]
echo "moved $&shift $&current $&iref" >> pushing_code.txt
alter vhold dc = $&held

* vbp held at its nominal drop below vdda
alter vforce dc = $drop
alter rforce = 1e-3
alter vdda_src dc = $&nominal
op
let current = i(vhold)
let iref = @m.xbias.xref.msky130_fd_pr__pfet_01v8[id]
echo "held 0 $&current $&iref" >> pushing_code.txt
alter vdda_src dc = $&shifted
op
let current = i(vhold)
let iref = @m.xbias.xref.msky130_fd_pr__pfet_01v8[id]
echo "held $&shift $&current $&iref" >> pushing_code.txt
.endc
