* yt_bias constant-gm reference for the ring DAC

.subckt yt_bias vdda vss en vbp

* enable inverter
Xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS mirror
* Xref is the reference diode (w=28 l=1, 8.8 uA at tt) that every DAC cell mirrors. Its l=1
* matches the coarse cells, whose ratio to the long fine cells moves under 3% over corners.
* Both branches run at 8.8 uA rather than less because mirror and pair mismatch set the
* spread of every DAC current.
Xref vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=14.58 ps=43.16
Xmir vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=14.58 ps=43.16

* NMOS pair, 4:1 with source resistor
Xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=4.58 ps=13.16
Xn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=18.32 ps=26.9
Xres ns vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=13.2

* start-up
* Xsup is a weak pull-up (about 0.5 uA) that Xsense overrides once vbn is up, so it is
* the only static start-up current.
Xsup st enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkick vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xstoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable clamps
Xvbpoff vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp decoupling
Xdec vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
Cwvbn vbn vss 5f
Cwst st vss 2f
Cwns ns vss 3f
Cwenb enb vss 2f

.ends yt_bias
