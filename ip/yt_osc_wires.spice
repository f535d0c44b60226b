* yt_osc estimated wire loads, included inside the cell on schematic runs
* Written by layout/wire_estimate.py from the drawn metal of each net (poly outside the
* gates, li, met1 to met4) at the kit's nominal area and fringe capacitance to substrate.
* Coupling between nets and shielding by metal above are not estimated.
Cw_n2 n2 vss 4.726f $ poly 1.34 um2 15.0 um, li 1.94 um2 25.1 um, m1 4.53 um2 41.4 um, m2 2.61 um2 21.6 um
Cw_n1 n1 vss 4.726f $ poly 1.34 um2 15.1 um, li 1.94 um2 25.1 um, m1 4.53 um2 41.4 um, m2 2.61 um2 21.6 um
Cw_vring vring vss 26.097f $ li 10.22 um2 113.0 um, m1 50.54 um2 271.2 um, m2 28.50 um2 144.1 um, m3 0.25 um2 2.0 um, m4 99.73 um2 53.2 um
Cw_n3 n3 vss 4.726f $ poly 1.34 um2 15.0 um, li 1.94 um2 25.1 um, m1 4.53 um2 41.4 um, m2 2.61 um2 21.6 um
Cw_early_s1 early_s1 vss 1.491f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.69 um2 13.5 um
Cw_mid_s1 mid_s1 vss 1.500f $ poly 0.41 um2 4.8 um, li 0.38 um2 6.1 um, m1 1.10 um2 10.2 um, m2 1.53 um2 12.2 um
Cw_sample1 sample1 vss 2.659f $ li 0.82 um2 11.0 um, m1 1.11 um2 11.4 um, m2 5.41 um2 42.1 um
Cw_early_s2 early_s2 vss 1.491f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.69 um2 13.5 um
Cw_mid_s2 mid_s2 vss 1.500f $ poly 0.41 um2 4.8 um, li 0.38 um2 6.1 um, m1 1.10 um2 10.2 um, m2 1.53 um2 12.2 um
Cw_sample2 sample2 vss 2.659f $ li 0.82 um2 11.0 um, m1 1.11 um2 11.4 um, m2 5.41 um2 42.1 um
Cw_early_s3 early_s3 vss 1.491f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.69 um2 13.5 um
Cw_mid_s3 mid_s3 vss 1.500f $ poly 0.41 um2 4.8 um, li 0.38 um2 6.1 um, m1 1.10 um2 10.2 um, m2 1.53 um2 12.2 um
Cw_sample3 sample3 vss 2.659f $ li 0.82 um2 11.0 um, m1 1.11 um2 11.4 um, m2 5.41 um2 42.1 um
Cw_early_b early_b vss 1.426f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.48 um2 11.9 um
Cw_ph_buf ph_buf vss 0.601f $ li 0.21 um2 3.1 um, m1 0.28 um2 3.3 um, m2 0.99 um2 8.1 um
Cw_early_c early_c vss 1.426f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.48 um2 11.9 um
Cw_ph_cnt ph_cnt vss 0.601f $ li 0.21 um2 3.1 um, m1 0.28 um2 3.3 um, m2 0.99 um2 8.1 um
Cw_early_d early_d vss 1.426f $ poly 0.40 um2 4.7 um, li 0.32 um2 5.5 um, m1 1.04 um2 9.6 um, m2 1.48 um2 11.9 um
Cw_dummy dummy vss 1.541f $ poly 0.30 um2 3.7 um, li 0.32 um2 5.1 um, m1 1.16 um2 10.1 um, m2 1.14 um2 9.7 um, m3 0.83 um2 6.1 um
Cw_refb refb vss 5.551f $ poly 0.89 um2 8.1 um, li 1.58 um2 21.4 um, m1 5.29 um2 42.9 um, m2 4.47 um2 36.2 um, m3 2.58 um2 17.8 um
Cw_ref ref vss 0.921f $ poly 0.30 um2 3.7 um, li 0.11 um2 2.0 um, m1 1.72 um2 12.6 um, m2 0.08 um2 1.2 um
Cw_refpass refpass vss 2.392f $ poly 0.30 um2 3.7 um, li 0.64 um2 8.8 um, m1 2.43 um2 19.6 um, m2 2.14 um2 17.4 um, m3 0.69 um2 5.2 um
Cw_refp refp vss 4.076f $ poly 0.45 um2 5.7 um, li 1.12 um2 14.8 um, m1 3.11 um2 26.8 um, m2 2.72 um2 22.7 um, m3 3.41 um2 23.3 um
Cw_refmid refmid vss 3.160f $ poly 0.30 um2 3.7 um, li 0.89 um2 11.8 um, m1 2.78 um2 22.6 um, m2 2.33 um2 18.9 um, m3 2.25 um2 15.6 um
Cw_refn refn vss 3.745f $ poly 0.43 um2 5.4 um, li 0.69 um2 9.8 um, m1 4.36 um2 34.4 um, m2 2.39 um2 20.2 um, m3 2.24 um2 15.5 um
Cw_delay1 delay1 vss 2.195f $ poly 0.59 um2 4.4 um, li 0.33 um2 5.2 um, m1 2.01 um2 16.0 um, m2 1.86 um2 15.2 um, m3 1.18 um2 8.4 um
Cw_delay2 delay2 vss 2.067f $ poly 0.30 um2 3.7 um, li 0.27 um2 4.5 um, m1 1.94 um2 15.3 um, m2 1.86 um2 15.2 um, m3 1.18 um2 8.4 um
Cw_clock clock vss 6.163f $ poly 0.91 um2 12.1 um, li 0.95 um2 9.8 um, m1 0.63 um2 7.7 um, m2 6.67 um2 53.1 um, m3 8.70 um2 58.6 um
Cw_hold1 hold1 vss 3.489f $ poly 0.36 um2 4.3 um, li 0.57 um2 6.7 um, m1 0.50 um2 5.6 um, m2 5.45 um2 42.8 um, m3 2.39 um2 16.9 um, m4 1.07 um2 6.5 um
Cw_hold2 hold2 vss 3.042f $ poly 0.36 um2 4.3 um, li 0.57 um2 6.7 um, m1 0.50 um2 5.6 um, m2 5.45 um2 42.8 um, m3 0.82 um2 6.5 um, m4 1.07 um2 6.5 um
Cw_hold3 hold3 vss 3.234f $ poly 0.36 um2 4.3 um, li 0.57 um2 6.7 um, m1 0.50 um2 5.6 um, m2 5.45 um2 42.8 um, m3 1.50 um2 10.9 um, m4 1.07 um2 6.5 um
Cw_state0 state0 vss 0.302f $ li 0.60 um2 5.4 um, m1 0.12 um2 1.4 um
Cw_state1 state1 vss 0.302f $ li 0.60 um2 5.4 um, m1 0.12 um2 1.4 um
Cw_state2 state2 vss 0.302f $ li 0.60 um2 5.4 um, m1 0.12 um2 1.4 um
