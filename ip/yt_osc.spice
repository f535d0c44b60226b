* Yamtick oscillator core: ring, taps, samplers
.subckt yt_osc vring vddb vss ref ph_buf ph_cnt state0 state1 state2

* ring on vring
* Standard-Vt PMOS, because the kit's low-Vt PMOS loses 90 mV more threshold at ss and then needs
* about 1.58 V for 1080 MHz. The wide PMOS and the low-Vt NMOS set 1080 MHz near 1.42 V at ss.
* L is twice minimum for flicker noise.
Xrp1 n2 n1 vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=0.725 as=1.45 pd=3.08 ps=6.16
Xrn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrp2 n3 n2 vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=0.725 as=1.45 pd=3.08 ps=6.16
Xrn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrp3 n1 n3 vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=0.725 as=1.45 pd=3.08 ps=6.16
Xrn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ring-node wires, floorplan estimate
* Stages at 3 um pitch over the vring capacitor and six taps in a 15 um row below them. Each node
* runs the whole row on a shielded met2 track, so the three are equal: 15 um at about 0.2 fF/um
* (met2 fringe and sidewall to the shields, area to the met3 plate above) and 7 um of met1 drops
* at about 0.1 fF/um, from the nominal values of the kit's magic extraction rules.
Cwn1 n1 vss 4f
Cwn2 n2 vss 4f
Cwn3 n3 vss 4f

* vring decoupling
* Keeps vring steady within a cycle; the DAC is a current source and holds nothing.
Xcdec vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* met1 rails along the ring and tap rows, about 30 um at 0.1 fF/um
Cwvring vring vss 3f

* taps, six identical so the ring nodes load equally
* First stage on vring so its threshold follows the ring's midpoint at every corner and the
* sampler load switching stays off the ring nodes; a single vddb inverter did neither.
* High-Vt PMOS in the vddb stage keeps the crowbar low while its input sits at vring.
Xtas1p early_s1 n1 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas1n early_s1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs1p sample1 early_s1 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbs1n sample1 early_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas2p early_s2 n2 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas2n early_s2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs2p sample2 early_s2 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbs2n sample2 early_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas3p early_s3 n3 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas3n early_s3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs3p sample3 early_s3 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbs3n sample3 early_s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtabp early_b n1 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtabn early_b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbbp ph_buf early_b vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbbn ph_buf early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtacp early_c n2 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtacn early_c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbcp ph_cnt early_c vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbcn ph_cnt early_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtadp early_d n3 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtadn early_d n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbdp dummy early_d vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
Xtbdn dummy early_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first-stage outputs, about 3 um of met1 inside the tap cell
Cwe1 early_s1 vss 0.3f
Cwe2 early_s2 vss 0.3f
Cwe3 early_s3 vss 0.3f
Cweb early_b vss 0.3f
Cwec early_c vss 0.3f
Cwed early_d vss 0.3f
Cws1 sample1 vss 1f
Cws2 sample2 vss 1f
Cws3 sample3 vss 1f
Cwbuf ph_buf vss 3f
Cwcnt ph_cnt vss 3f
Cwdummy dummy vss 3f

* dummy load, gate area of the buffer input
Xdln vss dummy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdlp vddb dummy vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ref buffer
* refp drives only the PMOS gates so the NMOS and PMOS turn off within one short inverter delay
Xrip refn ref vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrin refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xrbp refp refn vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbn refp refn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Cwrefn refn vss 3f
Cwrefp refp vss 3f

* retiming delay
* Long channels give a few hundred ps so the hold capacitors are isolated before the flip-flops clock.
Xd1p delay1 refn vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1n delay1 refn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2p delay2 delay1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3p clock delay2 vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd3n clock delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Cwclock clock vss 3f

* samplers: track while ref is low, hold from its rising edge
Xsn1 hold1 refn sample1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsp1 hold1 refp sample1 vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsn2 hold2 refn sample2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsp2 hold2 refp sample2 vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsn3 hold3 refn sample3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsp3 hold3 refp sample3 vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Minimum MIM by rule capm.1 (1.0 um width), about 2.6 fF.
Xch1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
Xch2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
Xch3 hold3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
Cwh1 hold1 vss 1f
Cwh2 hold2 vss 1f
Cwh3 hold3 vss 1f

* retiming flip-flops
Xff0 clock hold1 vss vss vddb vddb state0 sky130_fd_sc_hd__dfxtp_1
Xff1 clock hold2 vss vss vddb vddb state1 sky130_fd_sc_hd__dfxtp_1
Xff2 clock hold3 vss vss vddb vddb state2 sky130_fd_sc_hd__dfxtp_1
.ends yt_osc
