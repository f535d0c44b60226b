* Code levels for a fine-code step: the enables, the trim pvt, the band and the fine code fine_from,
* which becomes fine_to at t_step with an edge of t_edge. Sets the levels on the fixture's nodes d*.

Vden_bias den_bias 0 {vdd}
Vden_dac den_dac 0 {vdd}
Vden_count den_count 0 {vdd * count_en}

* trim
Vdpvt0 dpvt0 0 {vdd * (floor(pvt / 1) - 2 * floor(pvt / 2))}
Vdpvt1 dpvt1 0 {vdd * (floor(pvt / 2) - 2 * floor(pvt / 4))}
Vdpvt2 dpvt2 0 {vdd * (floor(pvt / 4) - 2 * floor(pvt / 8))}

* band
Vdcoarse0 dcoarse0 0 {vdd * (floor(band / 1) - 2 * floor(band / 2))}
Vdcoarse1 dcoarse1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vdcoarse2 dcoarse2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vdcoarse3 dcoarse3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vdcoarse4 dcoarse4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}

* fine code before and after the step
.param unit_from = {floor(fine_from / 32)} unit_to = {floor(fine_to / 32)}
Vdtherm0 dtherm0 0 PULSE({vdd * (unit_from > 0 ? 1 : 0)} {vdd * (unit_to > 0 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm1 dtherm1 0 PULSE({vdd * (unit_from > 1 ? 1 : 0)} {vdd * (unit_to > 1 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm2 dtherm2 0 PULSE({vdd * (unit_from > 2 ? 1 : 0)} {vdd * (unit_to > 2 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm3 dtherm3 0 PULSE({vdd * (unit_from > 3 ? 1 : 0)} {vdd * (unit_to > 3 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm4 dtherm4 0 PULSE({vdd * (unit_from > 4 ? 1 : 0)} {vdd * (unit_to > 4 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm5 dtherm5 0 PULSE({vdd * (unit_from > 5 ? 1 : 0)} {vdd * (unit_to > 5 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm6 dtherm6 0 PULSE({vdd * (unit_from > 6 ? 1 : 0)} {vdd * (unit_to > 6 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm7 dtherm7 0 PULSE({vdd * (unit_from > 7 ? 1 : 0)} {vdd * (unit_to > 7 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm8 dtherm8 0 PULSE({vdd * (unit_from > 8 ? 1 : 0)} {vdd * (unit_to > 8 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm9 dtherm9 0 PULSE({vdd * (unit_from > 9 ? 1 : 0)} {vdd * (unit_to > 9 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm10 dtherm10 0 PULSE({vdd * (unit_from > 10 ? 1 : 0)} {vdd * (unit_to > 10 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm11 dtherm11 0 PULSE({vdd * (unit_from > 11 ? 1 : 0)} {vdd * (unit_to > 11 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm12 dtherm12 0 PULSE({vdd * (unit_from > 12 ? 1 : 0)} {vdd * (unit_to > 12 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm13 dtherm13 0 PULSE({vdd * (unit_from > 13 ? 1 : 0)} {vdd * (unit_to > 13 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm14 dtherm14 0 PULSE({vdd * (unit_from > 14 ? 1 : 0)} {vdd * (unit_to > 14 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm15 dtherm15 0 PULSE({vdd * (unit_from > 15 ? 1 : 0)} {vdd * (unit_to > 15 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm16 dtherm16 0 PULSE({vdd * (unit_from > 16 ? 1 : 0)} {vdd * (unit_to > 16 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm17 dtherm17 0 PULSE({vdd * (unit_from > 17 ? 1 : 0)} {vdd * (unit_to > 17 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm18 dtherm18 0 PULSE({vdd * (unit_from > 18 ? 1 : 0)} {vdd * (unit_to > 18 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm19 dtherm19 0 PULSE({vdd * (unit_from > 19 ? 1 : 0)} {vdd * (unit_to > 19 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm20 dtherm20 0 PULSE({vdd * (unit_from > 20 ? 1 : 0)} {vdd * (unit_to > 20 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm21 dtherm21 0 PULSE({vdd * (unit_from > 21 ? 1 : 0)} {vdd * (unit_to > 21 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm22 dtherm22 0 PULSE({vdd * (unit_from > 22 ? 1 : 0)} {vdd * (unit_to > 22 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm23 dtherm23 0 PULSE({vdd * (unit_from > 23 ? 1 : 0)} {vdd * (unit_to > 23 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm24 dtherm24 0 PULSE({vdd * (unit_from > 24 ? 1 : 0)} {vdd * (unit_to > 24 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm25 dtherm25 0 PULSE({vdd * (unit_from > 25 ? 1 : 0)} {vdd * (unit_to > 25 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm26 dtherm26 0 PULSE({vdd * (unit_from > 26 ? 1 : 0)} {vdd * (unit_to > 26 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm27 dtherm27 0 PULSE({vdd * (unit_from > 27 ? 1 : 0)} {vdd * (unit_to > 27 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm28 dtherm28 0 PULSE({vdd * (unit_from > 28 ? 1 : 0)} {vdd * (unit_to > 28 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm29 dtherm29 0 PULSE({vdd * (unit_from > 29 ? 1 : 0)} {vdd * (unit_to > 29 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdtherm30 dtherm30 0 PULSE({vdd * (unit_from > 30 ? 1 : 0)} {vdd * (unit_to > 30 ? 1 : 0)} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb0 dlsb0 0 PULSE({vdd * (floor(fine_from / 1) - 2 * floor(fine_from / 2))} {vdd * (floor(fine_to / 1) - 2 * floor(fine_to / 2))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb1 dlsb1 0 PULSE({vdd * (floor(fine_from / 2) - 2 * floor(fine_from / 4))} {vdd * (floor(fine_to / 2) - 2 * floor(fine_to / 4))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb2 dlsb2 0 PULSE({vdd * (floor(fine_from / 4) - 2 * floor(fine_from / 8))} {vdd * (floor(fine_to / 4) - 2 * floor(fine_to / 8))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb3 dlsb3 0 PULSE({vdd * (floor(fine_from / 8) - 2 * floor(fine_from / 16))} {vdd * (floor(fine_to / 8) - 2 * floor(fine_to / 16))} {t_step} {t_edge} {t_edge} 1 2)
Vdlsb4 dlsb4 0 PULSE({vdd * (floor(fine_from / 16) - 2 * floor(fine_from / 32))} {vdd * (floor(fine_to / 16) - 2 * floor(fine_to / 32))} {t_step} {t_edge} {t_edge} 1 2)
