* Yamtick oscillator core: ring, taps, samplers
.subckt yt_osc vring vddb vss ref ph_buf ph_cnt state0 state1 state2

* ring on vring
* Standard-Vt PMOS, because the kit's low-Vt PMOS loses 90 mV more threshold at ss and then needs
* about 1.58 V for 1080 MHz. The drawn wire (8.4 fF a node) does not grow with the devices, so
* short channels keep the devices' own load small: l=0.18 puts the extracted top band at 1089 MHz
* and 1.392 V at ss and the lowest band at 646 MHz at ff, and costs flicker noise against l=0.3
* (doc/notes/ring-resize.md). The PMOS is one finger, because below l=0.26 the kit's generator
* gives two fingers their gate contacts at opposite ends.
Xrp1 n2 n1 vring vring sky130_fd_pr__pfet_01v8 w=2.7 l=0.18 ad=0.783 as=0.783 pd=5.98 ps=5.98
Xrn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.81 l=0.18 ad=0.235 as=0.235 pd=2.2 ps=2.2
Xrp2 n3 n2 vring vring sky130_fd_pr__pfet_01v8 w=2.7 l=0.18 ad=0.783 as=0.783 pd=5.98 ps=5.98
Xrn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.81 l=0.18 ad=0.235 as=0.235 pd=2.2 ps=2.2
Xrp3 n1 n3 vring vring sky130_fd_pr__pfet_01v8 w=2.7 l=0.18 ad=0.783 as=0.783 pd=5.98 ps=5.98
Xrn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.81 l=0.18 ad=0.235 as=0.235 pd=2.2 ps=2.2

* vring decoupling
* Keeps vring steady within a cycle; the DAC is a current source and holds nothing.
Xcdec vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* taps, six identical so the ring nodes load equally
* First stage on vring so its threshold follows the ring's midpoint at every corner and the
* sampler load switching stays off the ring nodes; a single vddb inverter did neither.
* High-Vt PMOS in the vddb stage keeps the crowbar low while its input sits at vring. Its NMOS
* is the wider device, which puts its threshold near the middle of the first stage's swing. With
* the drawn sample wires a 0.78/0.42 stage stayed high for 0.71 to 0.77 of each cycle at band 16
* at tt and ss, and the sextants came out of order (doc/notes/ring-resize.md).
* The sampler taps have a third stage, 2.0 over 1.0 um on vddb, that drives the sampler. Driven
* straight from the second stage, the sampler's track and hold changed that stage's load each
* reference half cycle, and through its gate-drain capacitance the first stage's charge from
* vring: the extracted ring ran 3.3 MHz slower in hold than in track at tt, a -29 dBc reference
* spur (doc/notes/sampler-load-spur.md). The third stage inverts the sampled phase, which moves
* every sampled sextant by three and leaves their differences as they were.
Xtas1p early_s1 n1 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas1n early_s1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs1p mid_s1 early_s1 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbs1n mid_s1 early_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtcs1p sample1 mid_s1 vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtcs1n sample1 mid_s1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtas2p early_s2 n2 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas2n early_s2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs2p mid_s2 early_s2 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbs2n mid_s2 early_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtcs2p sample2 mid_s2 vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtcs2n sample2 mid_s2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtas3p early_s3 n3 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtas3n early_s3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbs3p mid_s3 early_s3 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbs3n mid_s3 early_s3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtcs3p sample3 mid_s3 vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtcs3n sample3 mid_s3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtabp early_b n1 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtabn early_b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbbp ph_buf early_b vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbbn ph_buf early_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtacp early_c n2 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtacn early_c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbcp ph_cnt early_c vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbcn ph_cnt early_c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtadp early_d n3 vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtadn early_d n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtbdp dummy early_d vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtbdn dummy early_d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* dummy load, gate area of the buffer input
Xdln vss dummy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdlp vddb dummy vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ref buffer
* refn and refp each come from refb through two stages of equal depth, an inverter and a pass
* gate against two inverters, so the NMOS and PMOS gates cross mid-rail within a few ps and
* the sampler turns off over one fast edge. Only the hold edge (refn falling, refp rising) is
* sized for speed; the other edge has the whole low half of the ref cycle to settle.
Xrbp refb ref vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage on ref keeps its edge near 70 ps at tt
Xrbn refb ref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ falling refb starts the hold
Xrgn refpass vddb refb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ always on, passes the falling edge
Xrgp refpass vss refb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ restores the high level only
Xrpp refp refpass vddb vddb sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ rising refp into 3 PMOS gates and wire
Xrpn refp refpass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ track edge only
Xrmp refmid refb vddb vddb sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the pass gate's delay
Xrmn refmid refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ track edge only
Xrnp refn refmid vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track edge only
Xrnn refn refmid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling refn as fast as rising refp

* retiming delay
* Long channels give a few hundred ps so the hold capacitors are isolated before the flip-flops clock.
Xd1p delay1 refb vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1n delay1 refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2p delay2 delay1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3p clock delay2 vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd3n clock delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* samplers: track while ref is low, hold from its rising edge
* 0.84 um pass gates: with the drawn hold wire (5 fF) and the flip-flop's D the hold node is about
* 10 fF, and at 0.42 um it followed its tap 143 ps late at ss, so that one sample of ten read a tap
* level that it should not (cycles bench on the extracted block); at 0.84 um the lag is 97 ps.
Xsn1 hold1 refn sample1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsp1 hold1 refp sample1 vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsn2 hold2 refn sample2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsp2 hold2 refp sample2 vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsn3 hold3 refn sample3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsp3 hold3 refp sample3 vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Minimum MIM by rule capm.1 (1.0 um width), about 2.6 fF.
Xch1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
Xch2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
Xch3 hold3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0

* retiming flip-flops
Xff0 clock hold1 vss vss vddb vddb state0 sky130_fd_sc_hd__dfxtp_1
Xff1 clock hold2 vss vss vddb vddb state1 sky130_fd_sc_hd__dfxtp_1
Xff2 clock hold3 vss vss vddb vddb state2 sky130_fd_sc_hd__dfxtp_1
.ends yt_osc
