# Figures of the routed logic at one corner, in OpenSTA on the flow's final database, constraints
# and parasitics. flow/run.sh runs it once for each corner:
#   YT_RESULTS  the flow's results folder (6_final.odb, 6_final.sdc, 6_final.spef)
#   YT_CORNER   slow, fast or typical, the suffix of the printed names
#   YT_LIB      the corner's Liberty file
#   YT_VCD      typical only: the logic bench's VCD, for the power figure
# Each figure is printed as "name = value"; a missing input or a failed command ends the run.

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
  # Power at ratio 23.0 in tracking, from the switching activity that the logic bench recorded
  if {![info exists ::env(YT_VCD)] || ![file readable $::env(YT_VCD)]} { error "the activity VCD is missing" }
  # the ports through OpenSTA's reader, which annotates pins
  read_vcd -scope TOP/yt_logic $::env(YT_VCD)
  sta::with_output_to_variable annotation { report_activity_annotation }
  puts $annotation
  if {![regexp {(?:^|\n)vcd\s+([0-9]+)} $annotation -> ports]} { error "unparsed activity annotation report" }
  # the nets that keep their RTL names, mostly the registers' outputs, at their drivers; OpenSTA
  # carries these activities through the gates between them
  source [file join [file dirname [info script]] vcd_activity.tcl]
  set activity [vcd_activity::read $::env(YT_VCD) {TOP yt_logic}]
  set span [dict get $activity span]
  set period_ps [expr {1000.0 * [get_property [get_clocks ref] period]}]
  set annotated [dict create]
  dict for {name figures} [dict get $activity bits] {
    set net [get_nets -quiet $name]
    if {[llength $net] != 1} { continue }
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_property $pin direction] ne "output"} { continue }
      lassign $figures toggles high
      set_power_activity -pins $pin -activity [expr {$toggles * $period_ps / $span}] \
          -duty [expr {double($high) / $span}] -clock [get_clocks ref]
      dict set annotated [get_full_name $pin] 1
    }
  }
  set registers 0
  set covered 0
  foreach pin [all_registers -output_pins] {
    incr registers
    if {[dict exists $annotated [get_full_name $pin]]} { incr covered }
  }
  if {$registers == 0} { error "no register outputs in the routed netlist" }
  figure vcd_ports $ports
  figure vcd_nets [dict size $annotated]
  figure vcd_register_outputs_pct [format %.1f [expr {100.0 * $covered / $registers}]]
  set power [sta::design_power [sta::cmd_scene]]
  sta::with_output_to_variable table { report_power }
  puts $table
  # design_power gives internal, switching, leakage and total for the whole design, in W
  figure logic_power_uw [format %.1f [expr {1e6 * [lindex $power 3]}]]
  # the report's groups: the clock tree and the registers take no figure from the propagation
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
