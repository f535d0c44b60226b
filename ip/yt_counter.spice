* yt_counter: 5-bit ring-clocked counter, TSPC Johnson pair and ripple upper bits

* Positive-edge TSPC flip-flop, y = not d after the rising clk edge.
* enb opens the output footer while the clock is stopped low, so y is driven
* low instead of floating and no downstream gate sits at mid-rail in tracking.
.subckt yt_counter_tspc d clk enb y vdd vss

* input latch, transparent while clk is low
Xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n for the pmos stack
Xp2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as p1
Xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on d

* precharge stage
Xp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within half a 1.3 GHz cycle at ss
Xn2 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast evaluate, must beat the d hold race
Xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as n2

* output stage
Xp4 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the next clock and the output inverter
Xn4 y n2 c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down, matches p4
Xn5 c clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as n4
Xn6 c enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static hold only, minimum
.ends

.subckt yt_counter_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one flop d and wire, p twice n
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends

.subckt yt_counter vddb vss ph_cnt en ref count0 count1 count2 count3 count4

* enable
Xpen enb en vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static signal, minimum
Xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static signal, minimum

* ring clock gate
* ph_cnt drives only this nand input, 1.4 fF with en high and 0.9 fF with en low,
* which moves the ring edges by a few fs through the tap inverter.
Xpg1 clkb ph_cnt vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the tap load low
Xpg2 clkb en vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as pg1
Xng1 clkb ph_cnt g vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack, sets the counted falling clkb edge
Xng2 g en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ same as ng1
Xpc clk clkb vddb vddb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 8 clock gates and wire, about 14 fF
Xnc clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half of pc
Cwclkb clkb vss 1f
Cwclk clk vss 3f

* Johnson pair, count1:count0 in Gray order
Xff0 y1 clk enb y0 vddb vss yt_counter_tspc
Xff1 u0 clk enb y1 vddb vss yt_counter_tspc
Xi0 y0 u0 vddb vss yt_counter_inv
Xi1 y1 u1 vddb vss yt_counter_inv
Cwy0 y0 vss 1f
Cwy1 y1 vss 1.5f
Cwu0 u0 vss 2f
Cwu1 u1 vss 2f

* ripple bits
* Each toggle stage is clocked by the rising y of the stage below, which is the
* falling edge of that count bit.
Xff2 y2 y1 enb y2 vddb vss yt_counter_tspc
Xff3 y3 y2 enb y3 vddb vss yt_counter_tspc
Xff4 y4 y3 enb y4 vddb vss yt_counter_tspc
Xi2 y2 u2 vddb vss yt_counter_inv
Xi3 y3 u3 vddb vss yt_counter_inv
Xi4 y4 u4 vddb vss yt_counter_inv
Cwy2 y2 vss 1.5f
Cwy3 y3 vss 1.5f
Cwy4 y4 vss 1f
Cwu2 u2 vss 2f
Cwu3 u3 vss 2f
Cwu4 u4 vss 2f

* ref buffer
* The retiming clock is gated by en too, so the block draws only leakage in tracking.
Xpr1 refb ref vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on ref
Xpr2 refb en vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as pr1
Xnr1 refb ref h vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack, rising retime edge
Xnr2 h en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ same as nr1
Xprc rclk refb vddb vddb sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ five flop clocks and wire, about 12 fF
Xnrc rclk refb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half of prc
Cwrefb refb vss 1f
Cwrclk rclk vss 4f

* retiming
Xr0 rclk u0 vss vss vddb vddb count0 sky130_fd_sc_hd__dfxtp_1
Xr1 rclk u1 vss vss vddb vddb count1 sky130_fd_sc_hd__dfxtp_1
Xr2 rclk u2 vss vss vddb vddb count2 sky130_fd_sc_hd__dfxtp_1
Xr3 rclk u3 vss vss vddb vddb count3 sky130_fd_sc_hd__dfxtp_1
Xr4 rclk u4 vss vss vddb vddb count4 sky130_fd_sc_hd__dfxtp_1
.ends
