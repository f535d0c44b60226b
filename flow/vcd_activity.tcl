# Switching activity of the logic's nets from the VCD that its RTL simulation writes, for OpenSTA's
# power report on the flat routed netlist. OpenSTA's own read_vcd annotates only pins, which are the
# ports here: the registers' nets of the flat netlist keep their RTL names, joined by ".", and are
# annotated from the VCD by name.

namespace eval vcd_activity {}

# Reads a VCD and returns a dict: span (ps from the first to the last time stamp) and bits, a dict
# from each bit's flat name to {toggles high_ps}. Only the variables inside the scope path `top`
# (a list, as {TOP yt_logic}) count; those of its inner scopes take the inner scope names joined by
# ".", as flattening names them. The first value of a bit is no toggle. A value other than 0 or 1,
# a change of an undeclared variable, a change before the first time stamp, a time going back and a
# file with under two time stamps are errors.
proc vcd_activity::read {path top} {
  set handle [open $path]
  set text [::read $handle]
  close $handle

  set scopes {}
  set names [dict create]     ;# id -> list of {base width lsb step}
  set tokens [regexp -all -inline {\S+} $text]
  set count [llength $tokens]
  set i 0
  # header
  while {$i < $count} {
    set token [lindex $tokens $i]
    switch -- $token {
      {$scope} {
        lappend scopes [lindex $tokens [expr {$i + 2}]]
        incr i 3
      }
      {$upscope} {
        if {![llength $scopes]} { error "$path: \$upscope outside a scope" }
        set scopes [lrange $scopes 0 end-1]
        incr i 1
      }
      {$var} {
        set width [lindex $tokens [expr {$i + 2}]]
        set id [lindex $tokens [expr {$i + 3}]]
        set name [lindex $tokens [expr {$i + 4}]]
        set next [lindex $tokens [expr {$i + 5}]]
        if {![string is integer -strict $width] || $width < 1} { error "$path: bad \$var width '$width'" }
        set msb [expr {$width - 1}]
        set lsb 0
        if {$next ne {$end}} {
          if {![regexp {^\[(-?[0-9]+)(?::(-?[0-9]+))?\]$} $next -> msb lsb]} { error "$path: bad range '$next'" }
          if {$lsb eq ""} { set lsb $msb }
          incr i
        }
        if {abs($msb - $lsb) + 1 != $width} { error "$path: range of $name does not match width $width" }
        set indexed [expr {$width > 1 || $next ne {$end}}]
        if {[lrange $scopes 0 [expr {[llength $top] - 1}]] eq $top} {
          set inner [lrange $scopes [llength $top] end]
          set base [join [concat $inner [list $name]] .]
          dict lappend names $id [list $base $width $msb [expr {$msb >= $lsb ? -1 : 1}] $indexed]
        } elseif {![dict exists $names $id]} {
          dict set names $id {}
        }
        incr i 5
      }
      {$enddefinitions} {
        incr i 2
        break
      }
      default { incr i }
    }
  }
  if {$i >= $count && ![dict size $names]} { error "$path: no variables" }

  set value [dict create]     ;# id -> bit string, most significant first
  set since [dict create]     ;# id -> time of its last change
  set toggles [dict create]   ;# id,bit -> count
  set high [dict create]      ;# id,bit -> ps
  set first ""
  set now ""
  for {} {$i < $count} {incr i} {
    set token [lindex $tokens $i]
    set head [string index $token 0]
    if {$head eq "#"} {
      set time [string range $token 1 end]
      if {![string is wideinteger -strict $time]} { error "$path: bad time stamp '$token'" }
      if {$now ne "" && $time < $now} { error "$path: time goes back at $token" }
      if {$first eq ""} { set first $time }
      set now $time
      continue
    }
    if {$head eq {$}} { continue }   ;# $dumpvars, $end and the like
    if {$head eq "b" || $head eq "B"} {
      set bits [string range $token 1 end]
      incr i
      set id [lindex $tokens $i]
    } elseif {$head eq "0" || $head eq "1"} {
      set bits $head
      set id [string range $token 1 end]
    } else {
      error "$path: value '$token' is not 0 or 1"
    }
    if {$now eq ""} { error "$path: a value before the first time stamp" }
    if {![dict exists $names $id]} { error "$path: change of undeclared variable '$id'" }
    if {![regexp {^[01]+$} $bits]} { error "$path: value '$bits' of '$id' is not 0 or 1" }
    set targets [dict get $names $id]
    if {![llength $targets]} { continue }
    set width [lindex $targets 0 1]
    if {[string length $bits] > $width} { error "$path: value '$bits' is wider than '$id'" }
    set bits [string repeat 0 [expr {$width - [string length $bits]}]]$bits
    if {[dict exists $value $id]} {
      set old [dict get $value $id]
      set held [expr {$now - [dict get $since $id]}]
      for {set k 0} {$k < $width} {incr k} {
        set was [string index $old $k]
        if {$was eq "1"} { dict incr high $id,$k $held }
        if {$was ne [string index $bits $k]} { dict incr toggles $id,$k }
      }
    }
    dict set value $id $bits
    dict set since $id $now
  }
  if {$first eq "" || $now == $first} { error "$path: under two time stamps" }

  set result [dict create]
  dict for {id targets} $names {
    if {![llength $targets] || ![dict exists $value $id]} { continue }
    set bits [dict get $value $id]
    set held [expr {$now - [dict get $since $id]}]
    foreach target $targets {
      lassign $target base width msb step indexed
      for {set k 0} {$k < $width} {incr k} {
        set up [expr {[dict exists $high $id,$k] ? [dict get $high $id,$k] : 0}]
        if {[string index $bits $k] eq "1"} { incr up $held }
        set flips [expr {[dict exists $toggles $id,$k] ? [dict get $toggles $id,$k] : 0}]
        set name [expr {$indexed ? "$base\[[expr {$msb + $step * $k}]\]" : $base}]
        dict set result $name [list $flips $up]
      }
    }
  }
  return [dict create span [expr {$now - $first}] bits $result]
}
