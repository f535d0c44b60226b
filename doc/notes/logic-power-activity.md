# The switching activity of the logic's power figure

## What missed

The flow bench's power figure needs the switching of the routed logic at ratio 23.0 in Track. The
first cut took a VCD of the Verilated RTL, written by the loop model over 100 us of Track, and read
it into OpenSTA with `read_vcd` on the routed design. OpenSTA annotated 146 pins, the logic's
ports, and nothing inside: its VCD reader looks each variable up as a pin, and the registers of
the RTL are nets of the flat netlist, named like `lock_monitor.good_run[0]`, not pins. Every other
pin took an activity propagated from the ports, and the figure, 3309 uW at tt, said nothing about
what the logic does in Track.

## Attempts

Each was a scratch run of the flow or of `flow/report.tcl` on the working tree after commit
474f24f, in folders that were not kept.

1. The module hierarchy kept through synthesis and the flow (`SYNTH_HIERARCHICAL`,
   `OPENROAD_HIERARCHICAL`), so that the VCD's scopes name the netlist's modules. OpenSTA found the
   nets (`lock_monitor/good_run[0]`), but `read_vcd` still annotated only the 146 ports, since the
   registers' outputs are nets inside the modules, not pins. The flow took 8.3 minutes and 22.5
   core minutes against 5.9 and 15.0 flat, and its hold slack at ff fell to 0.037 ns. Taken out.
2. The RTL's VCD read by name onto the flat nets (a VCD reader in Tcl that set each driver pin's
   activity): 692 nets, 86.8 % of the register outputs, annotated, and 3977 uW, of which 1870 uW in
   the gates. OpenSTA carries the registers' activity through the gates as transition densities,
   which count every change at an adder cell's inputs as a change at its output, so the full
   adders of the lock monitor's window comparison read 30 to 37 uW each. Taken out.
3. The loop model writes the logic's ports at every clock edge (`--ports`), and Icarus replays
   them through the routed netlist with the kit's cell models (`flow/tb/yt_logic_replay_tb.v`).
   Its VCD names every pin, and OpenSTA annotates all of them. The replay also compares the
   netlist's outputs with the RTL's at every edge after reset. Kept.

## Fix

The flow bench replays a cold start at ratio 23.0 on the tt band table through Start, the trim
walk, Search and Acquire into Track (300 us, 12000 edges), and takes the power over 200 to 300 us,
where the sequencer is in Track with the lock flag high at every edge (the testbench fails
otherwise). The cell models have no delay in their gates, so the figure counts no glitches.

## The clock tree

With the replay, the routed logic of commit 474f24f's flow took 2275 uW at tt in Track: 1140 uW in
the clock tree, 965 uW in the registers (nearly all of it their clock pins) and 170 uW in the
gates. The stock tree built its leaves of clkbuf_16 cells, 73 of them for 574 registers. Built
from clkbuf_4 and clkbuf_8 with up to 20 registers a leaf (`CTS_BUF_LIST`, `CTS_CLUSTER_SIZE` in
`flow/config.mk`), the tree took 484 uW and the logic 1617 uW, with setup slack 1.13 ns at ss and
hold slack 0.117 ns at ff against 1.08 and 0.113 ns (a scratch flow run of the same working tree).
Kept. The registers' clock pins are now the largest part; the blocks that sit idle in Track (band
search, trim walk, integer check) are not clock gated, which has not been tried.
