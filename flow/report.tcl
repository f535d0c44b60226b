# Figures of the routed logic at one corner (YT_CORNER slow, fast or typical), in OpenSTA

foreach name {YT_RESULTS YT_CORNER YT_LIB} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set results $::env(YT_RESULTS)
set corner $::env(YT_CORNER)
foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $::env(YT_LIB)] {
  if {![file readable $file]} { error "$file is missing" }
}

read_db $results/6_final.odb
read_liberty $::env(YT_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

# the derate that the flow timed with, as the final constraints give it
proc derate_pct {sdc} {
  set early ""
  set late ""
  set handle [open $sdc]
  foreach line [split [read $handle] "\n"] {
    if {[regexp {^set_timing_derate\s+-early\s+([0-9.]+)\s*$} $line -> value]} { set early $value }
    if {[regexp {^set_timing_derate\s+-late\s+([0-9.]+)\s*$} $line -> value]} { set late $value }
  }
  close $handle
  if {$early eq "" || $late eq ""} { error "no early and late set_timing_derate in $sdc" }
  return [expr {100.0 * min(1.0 - $early, $late - 1.0)}]
}

if {$corner eq "typical"} {
  # Power at ratio 23.0 in Track, from the switching of every pin of the routed netlist in the
  # replay of the logic bench's port record (flow/tb/yt_logic_replay_tb.v)
  if {![info exists ::env(YT_VCD)] || ![file readable $::env(YT_VCD)]} { error "the activity VCD is missing" }
  read_vcd -scope yt_logic_replay_tb/dut $::env(YT_VCD)
  sta::with_output_to_variable annotation { report_activity_annotation -report_unannotated }
  puts $annotation
  if {![regexp {(?:^|\n)vcd\s+([0-9]+)} $annotation -> annotated] ||
      ![regexp {(?:^|\n)unannotated\s+([0-9]+)} $annotation -> unannotated]} {
    error "unparsed activity annotation report"
  }
  # Only the router's antenna diodes, which the Verilog netlist leaves out, may lack a value: a
  # diode has no output, and its net's switching is annotated at the driver.
  set diodes 0
  set pins {}
  set in_list 0
  foreach line [split $annotation "\n"] {
    if {[string match "Unannotated pins:*" $line]} { set in_list 1; continue }
    if {$in_list && [string trim $line] ne ""} { lappend pins [string trim $line] }
  }
  if {[llength $pins] != $unannotated} { error "unparsed list of unannotated pins" }
  foreach pin $pins {
    set cell [get_cells -quiet [file dirname $pin]]
    if {[llength $cell] != 1 || ![string match sky130_fd_sc_hd__diode_* [get_property $cell ref_name]]} {
      error "pin $pin has no switching activity in the VCD"
    }
    incr diodes
  }
  if {$annotated == 0} { error "the VCD annotates no pin of the netlist" }
  figure vcd_pins $annotated
  figure antenna_diode_pins $diodes
  set power [sta::design_power [sta::cmd_scene]]
  sta::with_output_to_variable table { report_power }
  puts $table
  # design_power gives internal, switching, leakage and total for the whole design, in W
  figure logic_power_uw [format %.1f [expr {1e6 * [lindex $power 3]}]]
  # the report's groups
  foreach {group name} {Clock clock Sequential registers Combinational gates} {
    if {![regexp "(?:^|\n)$group\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $table -> watts] ||
        ![string is double -strict $watts]} {
      error "no $group row in the power report"
    }
    figure logic_power_${name}_uw [format %.1f [expr {1e6 * $watts}]]
  }

  # Core and cell area, without the fill and tap cells that the flow adds
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  figure core_area_um2 [format %.0f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
  set cells 0
  set area 0.0
  set taps 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set type [$master getType]
    if {$type eq "CORE_SPACER"} { continue }
    if {$type eq "CORE_WELLTAP"} { incr taps; continue }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  if {$cells == 0} { error "no cells in the final database" }
  figure cell_count $cells
  figure cell_area_um2 [format %.0f $area]
  figure tap_count $taps
} else {
  figure derate_pct_$corner [format %.1f [derate_pct $results/6_final.sdc]]
  figure setup_slack_${corner}_ns [format %.3f [worst_slack -max]]
  figure hold_slack_${corner}_ns [format %.3f [worst_slack -min]]
  report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
  # every register and output has a clock and a required time
  report_check_types -violators
  check_setup -verbose -unconstrained_endpoints
}
