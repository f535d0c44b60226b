* Bias and DAC alone: supply, enable, trim and code levels behind source resistances, vring held
* by Vhold. The deck sets vring, band, the trim code pvt and the code on Vcode (the fine code as a
* voltage).

* supply and enable
Vdda_src vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Ven_src en_src 0 {vdd}
Ren en_src en 200

Xbias vdda 0 en pvt0 pvt1 pvt2 vbp yt_bias
Vhold vring 0 {vring}

* trim code of the bias
Vpvt0 pvt0_src 0 {vdd * (floor(pvt / 1) - 2 * floor(pvt / 2))}
Rpvt0 pvt0_src pvt0 200
Vpvt1 pvt1_src 0 {vdd * (floor(pvt / 2) - 2 * floor(pvt / 4))}
Rpvt1 pvt1_src pvt1 200
Vpvt2 pvt2_src 0 {vdd * (floor(pvt / 4) - 2 * floor(pvt / 8))}
Rpvt2 pvt2_src pvt2 200

* coarse code of the band
Vcoarse0 coarse0_src 0 {vdd * (floor(band / 1) - 2 * floor(band / 2))}
Rcoarse0 coarse0_src coarse0 200
Vcoarse1 coarse1_src 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Rcoarse1 coarse1_src coarse1 200
Vcoarse2 coarse2_src 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Rcoarse2 coarse2_src coarse2 200
Vcoarse3 coarse3_src 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Rcoarse3 coarse3_src coarse3 200
Vcoarse4 coarse4_src 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
Rcoarse4 coarse4_src coarse4 200

* fine code decoded from v(code) into thermometer and binary levels
Vcode code 0 0
Btherm0 therm0_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 0 - 0.5)
Rtherm0 therm0_src therm0 200
Btherm1 therm1_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 1 - 0.5)
Rtherm1 therm1_src therm1 200
Btherm2 therm2_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 2 - 0.5)
Rtherm2 therm2_src therm2 200
Btherm3 therm3_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 3 - 0.5)
Rtherm3 therm3_src therm3 200
Btherm4 therm4_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 4 - 0.5)
Rtherm4 therm4_src therm4 200
Btherm5 therm5_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 5 - 0.5)
Rtherm5 therm5_src therm5 200
Btherm6 therm6_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 6 - 0.5)
Rtherm6 therm6_src therm6 200
Btherm7 therm7_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 7 - 0.5)
Rtherm7 therm7_src therm7 200
Btherm8 therm8_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 8 - 0.5)
Rtherm8 therm8_src therm8 200
Btherm9 therm9_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 9 - 0.5)
Rtherm9 therm9_src therm9 200
Btherm10 therm10_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 10 - 0.5)
Rtherm10 therm10_src therm10 200
Btherm11 therm11_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 11 - 0.5)
Rtherm11 therm11_src therm11 200
Btherm12 therm12_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 12 - 0.5)
Rtherm12 therm12_src therm12 200
Btherm13 therm13_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 13 - 0.5)
Rtherm13 therm13_src therm13 200
Btherm14 therm14_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 14 - 0.5)
Rtherm14 therm14_src therm14 200
Btherm15 therm15_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 15 - 0.5)
Rtherm15 therm15_src therm15 200
Btherm16 therm16_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 16 - 0.5)
Rtherm16 therm16_src therm16 200
Btherm17 therm17_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 17 - 0.5)
Rtherm17 therm17_src therm17 200
Btherm18 therm18_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 18 - 0.5)
Rtherm18 therm18_src therm18 200
Btherm19 therm19_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 19 - 0.5)
Rtherm19 therm19_src therm19 200
Btherm20 therm20_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 20 - 0.5)
Rtherm20 therm20_src therm20 200
Btherm21 therm21_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 21 - 0.5)
Rtherm21 therm21_src therm21 200
Btherm22 therm22_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 22 - 0.5)
Rtherm22 therm22_src therm22 200
Btherm23 therm23_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 23 - 0.5)
Rtherm23 therm23_src therm23 200
Btherm24 therm24_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 24 - 0.5)
Rtherm24 therm24_src therm24 200
Btherm25 therm25_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 25 - 0.5)
Rtherm25 therm25_src therm25 200
Btherm26 therm26_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 26 - 0.5)
Rtherm26 therm26_src therm26 200
Btherm27 therm27_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 27 - 0.5)
Rtherm27 therm27_src therm27 200
Btherm28 therm28_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 28 - 0.5)
Rtherm28 therm28_src therm28 200
Btherm29 therm29_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 29 - 0.5)
Rtherm29 therm29_src therm29 200
Btherm30 therm30_src 0 V = {vdd} * u(floor(v(code) / 32 + 1e-6) - 30 - 0.5)
Rtherm30 therm30_src therm30 200
Blsb0 lsb0_src 0 V = {vdd} * u(floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6) - 0.5)
Rlsb0 lsb0_src lsb0 200
Blsb1 lsb1_src 0 V = {vdd} * u(floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6) - 0.5)
Rlsb1 lsb1_src lsb1 200
Blsb2 lsb2_src 0 V = {vdd} * u(floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6) - 0.5)
Rlsb2 lsb2_src lsb2 200
Blsb3 lsb3_src 0 V = {vdd} * u(floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6) - 0.5)
Rlsb3 lsb3_src lsb3 200
Blsb4 lsb4_src 0 V = {vdd} * u(floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6) - 0.5)
Rlsb4 lsb4_src lsb4 200

Xdac vdda 0 vbp en pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17
+ therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring yt_dac

* Starting point of every code's operating point. In HSPICE compatibility, which the kit needs,
* ngspice solves each point of a DC sweep from scratch rather than from the previous code, and
* the dump amplifier's loop then often needs gmin stepping. The deck passes these values from an
* operating point at mid-code, so that plain Newton converges at every code.
.nodeset v(vbp)={guess_vbp} v(xbias.vbn)={guess_vbn} v(xbias.vbc)={guess_vbc} v(xbias.vd)={guess_vd}
.nodeset v(xbias.vr)={guess_vr} v(xbias.st)={guess_st}
.nodeset v(xdac.vdac)={vdd} v(xdac.vdump)={vring} v(xdac.vdiv)={guess_vdiv} v(xdac.vgdiv)={guess_vgdiv}
.nodeset v(xdac.holdout)={guess_holdout} v(xdac.holdtail)={guess_holdtail} v(xdac.holdbn)={guess_holdbn}
.nodeset v(xdac.divbn)={guess_divbn} v(xdac.divm)={guess_divm}
.nodeset v(xdac.ld0)={vring} v(xdac.ld1)={vring} v(xdac.ld2)={vring} v(xdac.ld3)={vring} v(xdac.ld4)={vring}
.nodeset v(xdac.td0)={vring} v(xdac.td1)={vring} v(xdac.td2)={vring} v(xdac.td3)={vring} v(xdac.td4)={vring} v(xdac.td5)={vring} v(xdac.td6)={vring} v(xdac.td7)={vring}
.nodeset v(xdac.td8)={vring} v(xdac.td9)={vring} v(xdac.td10)={vring} v(xdac.td11)={vring} v(xdac.td12)={vring} v(xdac.td13)={vring} v(xdac.td14)={vring} v(xdac.td15)={vring}
.nodeset v(xdac.td16)={vring} v(xdac.td17)={vring} v(xdac.td18)={vring} v(xdac.td19)={vring} v(xdac.td20)={vring} v(xdac.td21)={vring} v(xdac.td22)={vring} v(xdac.td23)={vring}
.nodeset v(xdac.td24)={vring} v(xdac.td25)={vring} v(xdac.td26)={vring} v(xdac.td27)={vring} v(xdac.td28)={vring} v(xdac.td29)={vring} v(xdac.td30)={vring} v(xdac.td31)={vring}
.nodeset v(xdac.tm0)={guess_tm} v(xdac.tm1)={guess_tm} v(xdac.tm2)={guess_tm} v(xdac.tm3)={guess_tm} v(xdac.tm4)={guess_tm} v(xdac.tm5)={guess_tm} v(xdac.tm6)={guess_tm} v(xdac.tm7)={guess_tm}
.nodeset v(xdac.tm8)={guess_tm} v(xdac.tm9)={guess_tm} v(xdac.tm10)={guess_tm} v(xdac.tm11)={guess_tm} v(xdac.tm12)={guess_tm} v(xdac.tm13)={guess_tm} v(xdac.tm14)={guess_tm} v(xdac.tm15)={guess_tm}
.nodeset v(xdac.tm16)={guess_tm} v(xdac.tm17)={guess_tm} v(xdac.tm18)={guess_tm} v(xdac.tm19)={guess_tm} v(xdac.tm20)={guess_tm} v(xdac.tm21)={guess_tm} v(xdac.tm22)={guess_tm} v(xdac.tm23)={guess_tm}
.nodeset v(xdac.tm24)={guess_tm} v(xdac.tm25)={guess_tm} v(xdac.tm26)={guess_tm} v(xdac.tm27)={guess_tm} v(xdac.tm28)={guess_tm} v(xdac.tm29)={guess_tm} v(xdac.tm30)={guess_tm} v(xdac.tm31)={guess_tm}
