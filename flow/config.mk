# yt_logic through the stock ORFS flow on sky130hd (flow/run.sh sets YT_ROOT and runs it)
export DESIGN_NAME = yt_logic
export DESIGN_NICKNAME = yt_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(YT_ROOT)/rtl/*.sv))
export SDC_FILE = $(YT_ROOT)/flow/yt_logic.sdc
# the RTL is SystemVerilog; slang reads it as the Verilator and Icarus builds do
export SYNTH_HDL_FRONTEND = slang

# slow: ss at 100 C and 1.60 V, under the 1.71 V floor of the supply; fast: ff at -40 C and 1.95 V,
# over its 1.89 V ceiling. The flow repairs setup at the first and hold at the second.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the tree's insertion delay moves every port budget, so timing repair waits for the tree and
# reads the constraints again with the clock propagated (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(YT_ROOT)/flow/post_cts.tcl
export YT_SDC = $(YT_ROOT)/flow/yt_logic.sdc
# hold repaired to 100 ps past zero, so that the routed wires can take some of it back
export HOLD_SLACK_MARGIN = 0.1

# The clock tree from clkbuf_4 and clkbuf_8 with up to 20 registers a leaf: the default of clkbuf_16
# leaves took 1140 uW of the logic's power at tt, these 484 uW, with the same slack
# (doc/notes/logic-power-activity.md)
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE = 20

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

