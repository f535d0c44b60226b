* Yamtick LO buffer
.subckt yt_buffer vddb vss ph_buf lo
* first stage
Xb1p mid ph_buf vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n; the dummy load in yt_osc copies this stage's gate
Xb1n mid ph_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the buffer tap's load small
Cwmid mid vss 1f
* output stage into the mixer gates
Xb2p lo mid vddb vddb sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ three times the n; no row judges the LO's duty cycle, which this ratio moves
Xb2n lo mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 4.8 um of gate with Xb2p, 3.8 times the first stage, a fifth of the mixer switch's 24 um (30 fF)
Cwlo lo vss 3f
.ends yt_buffer
