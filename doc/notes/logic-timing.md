# Loop logic paths at the slow corner

The first loop filter took the detector's sums, multiplied them by the gain, shifted, added the
step to the accumulator, saturated, added the check and nudge offsets and decoded the thermometer
code, all in one reference cycle. The RATIO prediction also multiplied the ratio change by
CODE_STEP in the cycle before the sequencer used it. A rough timing estimate found the loop
filter path 11.35 ns too long for the 25 ns period: Yosys mapped the RTL with `abc` onto the
kit's `sky130_fd_sc_hd__ss_100C_1v60` cells, and OpenSTA timed it with an ideal clock, 5 ns of
input delay, no wires and no resizing. The longest path ran from an input through the sequencer's
clear, the detector, the gain product and two carry chains of 20 bits into the fine code.

The loop filter now has four registered stages (detector sums, gain step, accumulator, DAC code),
and the RATIO prediction registers its product before the sum and the range check. Each update
reaches the fine code three cycles later, against an update every 4 cycles in acquisition. In the
same estimate the worst slack is now +2.84 ns, on the path from the tracking window through the
lock monitor's error magnitude, and the cell area is 37687 um2. The estimate's scripts were
scratch files and were not kept. The figures that count come from the OpenROAD flow.

The logic now goes through the stock OpenROAD flow in the flow bench (`flow/run.sh`). In the run
of commit b547e40 the worst setup slack at ss, 100 C, 1.60 V with 5 % derates is 1.13 ns, on the
path from RATIO through the lock monitor's window comparison, which the estimate above put at
+2.84 ns with no wires, no tree and no derate. The four-stage loop filter is no longer the longest
path.
