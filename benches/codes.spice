* Static enables and codes from the parameters band, fine, pvt, dac_en, count_en and count_late, as logic levels

Vden_bias den_bias 0 {vdd}
Vden_dac den_dac 0 {vdd * dac_en}
* With count_late at 1 the counter is enabled at 0.5 to 0.6 ns, after the operating point, because
* an enabled counter left the operating point unsolved at ff (doc/notes/count-point-op.md).
Vden_count den_count 0 PWL(0 {vdd * count_en * (1 - count_late)} 0.5n {vdd * count_en * (1 - count_late)}
+ 0.6n {vdd * count_en})

* The codes sit on nodes band_code and fine_code, so that a DC sweep can step them.
Vband band_code 0 {band}
Vfine fine_code 0 {fine}
Bcoarse0 dcoarse0 0 V = {vdd} * (floor(v(band_code) / 1 + 1e-6) - 2 * floor(v(band_code) / 2 + 1e-6))
Bcoarse1 dcoarse1 0 V = {vdd} * (floor(v(band_code) / 2 + 1e-6) - 2 * floor(v(band_code) / 4 + 1e-6))
Bcoarse2 dcoarse2 0 V = {vdd} * (floor(v(band_code) / 4 + 1e-6) - 2 * floor(v(band_code) / 8 + 1e-6))
Bcoarse3 dcoarse3 0 V = {vdd} * (floor(v(band_code) / 8 + 1e-6) - 2 * floor(v(band_code) / 16 + 1e-6))
Bcoarse4 dcoarse4 0 V = {vdd} * (floor(v(band_code) / 16 + 1e-6) - 2 * floor(v(band_code) / 32 + 1e-6))
Btherm0 dtherm0 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 0.5)
Btherm1 dtherm1 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 1.5)
Btherm2 dtherm2 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 2.5)
Btherm3 dtherm3 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 3.5)
Btherm4 dtherm4 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 4.5)
Btherm5 dtherm5 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 5.5)
Btherm6 dtherm6 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 6.5)
Btherm7 dtherm7 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 7.5)
Btherm8 dtherm8 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 8.5)
Btherm9 dtherm9 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 9.5)
Btherm10 dtherm10 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 10.5)
Btherm11 dtherm11 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 11.5)
Btherm12 dtherm12 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 12.5)
Btherm13 dtherm13 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 13.5)
Btherm14 dtherm14 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 14.5)
Btherm15 dtherm15 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 15.5)
Btherm16 dtherm16 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 16.5)
Btherm17 dtherm17 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 17.5)
Btherm18 dtherm18 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 18.5)
Btherm19 dtherm19 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 19.5)
Btherm20 dtherm20 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 20.5)
Btherm21 dtherm21 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 21.5)
Btherm22 dtherm22 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 22.5)
Btherm23 dtherm23 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 23.5)
Btherm24 dtherm24 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 24.5)
Btherm25 dtherm25 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 25.5)
Btherm26 dtherm26 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 26.5)
Btherm27 dtherm27 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 27.5)
Btherm28 dtherm28 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 28.5)
Btherm29 dtherm29 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 29.5)
Btherm30 dtherm30 0 V = {vdd} * u(floor(v(fine_code) / 32 + 1e-6) - 30.5)
Blsb0 dlsb0 0 V = {vdd} * (floor(v(fine_code) / 1 + 1e-6) - 2 * floor(v(fine_code) / 2 + 1e-6))
Blsb1 dlsb1 0 V = {vdd} * (floor(v(fine_code) / 2 + 1e-6) - 2 * floor(v(fine_code) / 4 + 1e-6))
Blsb2 dlsb2 0 V = {vdd} * (floor(v(fine_code) / 4 + 1e-6) - 2 * floor(v(fine_code) / 8 + 1e-6))
Blsb3 dlsb3 0 V = {vdd} * (floor(v(fine_code) / 8 + 1e-6) - 2 * floor(v(fine_code) / 16 + 1e-6))
Blsb4 dlsb4 0 V = {vdd} * (floor(v(fine_code) / 16 + 1e-6) - 2 * floor(v(fine_code) / 32 + 1e-6))

* PVT trim
Vpvt0 dpvt0 0 {vdd * (floor(pvt / 1) - 2 * floor(pvt / 2))}
Vpvt1 dpvt1 0 {vdd * (floor(pvt / 2) - 2 * floor(pvt / 4))}
Vpvt2 dpvt2 0 {vdd * (floor(pvt / 4) - 2 * floor(pvt / 8))}
