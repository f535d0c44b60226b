* yt_bias threshold-referenced current for the ring DAC, with a PVT trim of its output mirror

.subckt yt_bias vdda vss en pvt0 pvt1 pvt2 vbp

* enable and trim inverters
Xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpinvp pvtb2 pvt2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpinvn pvtb2 pvt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* core
* Xm2 holds Xm1's gate-source voltage across Xres, so the core current is that voltage over
* Xres. Xm1 is a narrow lvt device at a quarter of the core current, close enough to its
* zero-coefficient point that its gate voltage stays within 4 mV over temperature, and Xres
* rises by 6 % from -40 to 85 C: the scale falls by about 3 % at every corner, where the ring's
* current for 920 MHz falls by 1 to 6 % (doc/notes/bias-temperature.md). A wider Xm1 falls
* faster. Xres is res_high_po because ngspice drops the temperature coefficient of
* res_xhigh_po, whose resistance is an expression of its own voltage.
* The core PMOS are lvt because a regular PMOS diode took 1.19 V at tt and -40 C, which left
* Xm2 2 mV of drain voltage. Xm2 is wide so that vd stays at 1.48 V or less (ss, -40 C), which
* leaves Xcorem 0.23 V at 1.71 V. Xres (88 kOhm) sets 8.8 uA in the core at tt.
* Every PMOS and NMOS unit is a single finger repeated: the kit bins its models on total width,
* so w=16 nf=8 carries 14 % more than eight w=2 devices.
Xcored0 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcored1 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcored2 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcored3 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcorem vd vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm1 vd vr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=4 ad=0.215 as=0.215 pd=2.06 ps=2.06
Xm2 vbc vd vr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xres vr vss vss sky130_fd_pr__res_high_po w=0.69 l=185

* output mirror and PVT trim
* Half the core current enters an NMOS diode of 4 units, or 6 while pvt2 is low, and 8 units
* mirror it into Xref, with 1 more for pvt0 and 2 for pvt1. The DAC's scale thus steps by
* 12.3, 11.0, 9.9, 9.1, 12.3, 10.9 and 9.9 % from trim code 0 to 7 at tt, 2.05 times over the
* range, where binary units in the feed alone would step from 17 % down to 8 %. The diode that
* the DAC mirrors keeps its size, so its ratio to the DAC cells does not change with the trim.
* Each switch drops about 25 mV at 8.8 uA, which puts the feed's drains within 15 mV of the
* diode's vbn at tt.
* The copy and the feed set most of the DAC's supply pushing, because the copy's drain sits at
* vbn and the feed's at vbp, which moves with vdda. Xcopyc0 and Xcopyc1 cascode the copy, and the
* NMOS units are l=8 (l=4 before). Together they took the reference current's change from 138 to
* 63 ppm per mV of vdda at tt (doc/notes/supply-pushing.md).
Xcopy0 cp vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcopy1 cp vbc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcopyc0 vbn vcas cp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcopyc1 vbn vcas cp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnd0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnds0 nds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnds1 nds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xndsw vbn pvtb2 nds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfeed0 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed1 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed2 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed3 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed4 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed5 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed6 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed7 feed vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeedsw vbp en feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim0 trim0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim0sw vbp pvt0 trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim1a trim1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim1b trim1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim1sw vbp pvt1 trim1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy cascode bias
* vcas sits one regular PMOS gate drop below vdda, which leaves the copy about 0.37 V at tt, more
* than twice its saturation voltage. The sink takes its current from vbn, which stays at zero
* until the copy conducts, so Xcaskick pulls vcas down while the start-up node is high.
Xcasd vcas vcas vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcassink vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcaskick vcas st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode
* Xref (about 8.6 uA at tt and trim code 4) is the diode that every DAC cell mirrors. Its l=1
* matches the coarse cells, whose ratio to the long fine cells moves under 3% over corners. The
* cascoded copy carries 5.6 % less than the plain one did, and w=26.3 (w=28 before) puts the DAC's
* currents back within 0.7 % of what they were at tt, ss and ff.
Xref vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=26.3 l=1 nf=2 ad=3.81 as=7.63 pd=13.74 ps=40.56

* start-up
* Xsup is a weak pull-up (about 0.5 uA) that Xsense overrides once vbn is up, so it is
* the only static start-up current. Xsup carries 0.96 uA at ff, -40 C and 1.98 V, which a w=1
* Xsense could not hold down: st rose to 0.65 V and Xkick added 0.34 uA to the core's diode,
* 3.3 % of the DAC's current for that 90 mV of vdda. Xsense is w=2 for that reason.
Xsup st enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkick vbc st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xstoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable clamps
Xvbpoff vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbcoff vbc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xvdoff vd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp decoupling
Xdec vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
Cwvbc vbc vss 5f
Cwvd vd vss 3f
Cwvr vr vss 3f
Cwvbn vbn vss 5f
Cwnds nds vss 2f
Cwfeed feed vss 3f
Cwtrim0 trim0 vss 1f
Cwtrim1 trim1 vss 1f
Cwst st vss 2f
Cwcp cp vss 2f
Cwvcas vcas vss 3f
Cwenb enb vss 2f
Cwpvtb2 pvtb2 vss 2f

.ends yt_bias
