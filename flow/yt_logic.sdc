# Timing of yt_logic, the loop logic, on the 40 MHz reference (doc/registers.md, Timing).
# The flow reads this file before the clock tree with an ideal clock, and again after it
# (flow/post_cts.tcl sets ::clock_tree_built), when the clock is propagated.

set period 25.0
create_clock -name ref -period $period [get_ports clk]
# 250 ps of setup uncertainty for the reference buffer's edge and jitter, 50 ps for hold
set_clock_uncertainty -setup 0.25 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
# the reference buffer's edge at the clk pin
set_input_transition 0.15 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven as by a small inverter: the analog blocks' retiming flip-flops end in one.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]

# Sampler states and the ring count from yt_analog. Their flip-flops retime on ref, 0.25 to 0.43 ns
# after the sampler's aperture (ff to ss, doc/notes/sampler-aperture.md), so the bits change at the
# logic's pins no sooner than 0.25 ns after the edge at clk and, with the flip-flop and the wire,
# within 2 ns.
set analog_inputs [get_ports {state[*] count[*]}]
set_input_delay -clock ref -max 2.0 $analog_inputs
set_input_delay -clock ref -min 0.25 $analog_inputs

# The register port and the preset straps come from a host on the same reference: 40 % of the period
# for its flip-flops and wires, and no hold credit from it.
set host_inputs [get_ports {reg_* preset_*}]
set_input_delay -clock ref -max [expr {0.4 * $period}] $host_inputs
set_input_delay -clock ref -min 0.0 $host_inputs

# rst_n is asynchronous and reaches only the clears of the reset synchroniser's two flip-flops
# (rtl/yt_reset_sync.sv); the synchroniser's output, which clears every other register, is timed.
set_input_delay -clock ref 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Codes and enables to the DAC, bias, ring and counter, each straight from a flip-flop. They must
# all be at the analog pins 5 ns after the edge, a twentieth of the DAC's 100 ns settling budget,
# so that a code change starts at one time and settles within the same update.
set analog_outputs [get_ports {coarse[*] therm[*] lsb[*] fine[*] pvt[*] bias_en ring_en count_en}]
set_output_delay -clock ref -max [expr {$period - 5.0}] $analog_outputs
set_output_delay -clock ref -min 0.0 $analog_outputs
# a DAC switch gate and 200 um of wire
set_load 0.02 $analog_outputs

# Read data, mode and flags to the host: 40 % of the period for its wires and set-up time.
set host_outputs [get_ports {reg_rdata[*] mode[*] locked lock_lost search_failed update}]
set_output_delay -clock ref -max [expr {0.4 * $period}] $host_outputs
set_output_delay -clock ref -min 0.0 $host_outputs
set_load 0.01 $host_outputs
