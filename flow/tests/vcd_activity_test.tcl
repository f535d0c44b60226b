# Tests of flow/vcd_activity.tcl: a known answer, and inputs that must fail. Run: tclsh THIS ROOT
set root [lindex $argv 0]
source $root/flow/vcd_activity.tcl
set failures 0
proc check {what got want} {
  if {$got ne $want} {
    puts "FAIL $what: got '$got', want '$want'"
    incr ::failures
  }
}

# Over 400 ps: clk toggles 4 times, high 200 ps. q goes 00, 01, 10, 11 at 0, 100, 200, 400: q[0]
# toggles 3 times and is high 100 ps, q[1] toggles once and is high 200 ps. up [0:2] goes 001
# to 100 at 100, so up[2], its last position, falls after 100 ps high and up[0] rises and stays
# high 300 ps.
set result [vcd_activity::read $root/tests/cases/flow/known.vcd {TOP top}]
set bits [dict get $result bits]
check span [dict get $result span] 400
check clk [dict get $bits clk] {4 200}
check q0 [dict get $bits {q[0]}] {3 100}
check q1 [dict get $bits {q[1]}] {1 200}
check up0 [dict get $bits {up[0]}] {1 300}
check up2 [dict get $bits {up[2]}] {1 100}
check up1 [dict get $bits {up[1]}] {0 0}
check flag [dict get $bits inner.flag] {1 200}
check alias [dict get $bits {inner.q_copy[0]}] {3 100}
check outside [dict exists $bits TOP.clk] 0
check count [dict size $bits] 9

# inputs that must fail
foreach {name text} {
  garbled {}
  backwards "\$timescale 1ps \$end\n\$scope module TOP \$end\n\$scope module top \$end\n\$var wire 1 ! a \$end\n\$upscope \$end\n\$upscope \$end\n\$enddefinitions \$end\n#10\n0!\n#5\n1!\n"
  undeclared "\$scope module TOP \$end\n\$scope module top \$end\n\$var wire 1 ! a \$end\n\$upscope \$end\n\$upscope \$end\n\$enddefinitions \$end\n#0\n0!\n#5\n1?\n"
  single "\$scope module TOP \$end\n\$scope module top \$end\n\$var wire 1 ! a \$end\n\$upscope \$end\n\$upscope \$end\n\$enddefinitions \$end\n#0\n0!\n"
  empty ""
} {
  if {$name eq "garbled"} {
    set path $root/tests/cases/flow/garbled.vcd
  } else {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] vcd_activity_$name.[pid].vcd]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
  }
  if {![catch {vcd_activity::read $path {TOP top}} message]} {
    puts "FAIL $name: read without an error"
    incr failures
  }
  if {$name ne "garbled"} { file delete $path }
}
if {[catch {vcd_activity::read $root/tests/cases/flow/missing.vcd {TOP top}}] == 0} {
  puts "FAIL missing: read without an error"
  incr failures
}

puts "vcd_activity tests: $failures failures"
exit [expr {$failures > 0}]
