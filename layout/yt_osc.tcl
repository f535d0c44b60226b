# Yamtick oscillator core layout, drawn from the kit's device generators in Magic.
# Run from build/layout: magic -dnull -noconsole -rcfile .../sky130A.magicrc yt_osc.tcl

set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $cells

# Units and painting

proc u {x} { return [expr {round($x * 200.0)}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc w1 {x1 y1 x2 y2 {w 0.26}} { wire m1 $x1 $y1 $x2 $y2 $w }
proc w2 {x1 y1 x2 y2 {w 0.26}} { wire m2 $x1 $y1 $x2 $y2 $w }
proc w3 {x1 y1 x2 y2 {w 0.3}} { wire m3 $x1 $y1 $x2 $y2 $w }
proc w4 {x1 y1 x2 y2 {w 0.34}} { wire m4 $x1 $y1 $x2 $y2 $w }

# straight or L-shaped wire, vertical leg first
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    r $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    r $layer [expr {min($x1, $x2) - $h}] [expr {$y2 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y2 + $h}]
}

proc pad {layer x y hx hy} { r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }

# Vias with the extra enclosure on one pair of sides
proc v1 {x y} { pad m1 $x $y 0.13 0.16; pad m2 $x $y 0.13 0.16; pad m2c $x $y 0.13 0.13 }
proc v2 {x y} { pad m2 $x $y 0.16 0.2; pad m3 $x $y 0.17 0.17; pad m3c $x $y 0.16 0.16 }
proc v3 {x y} { pad m3 $x $y 0.2 0.31; pad m4 $x $y 0.17 0.17; pad via3 $x $y 0.16 0.16 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v1x {x y} { pad m1 $x $y 0.16 0.13; pad m2 $x $y 0.13 0.16; pad m2c $x $y 0.13 0.13 }

proc label_at {name layer x y} {
    pad $layer $x $y 0.1 0.1
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# Kit devices

# Generates the kit device once and reads its contacts back from the written cell
proc devcell {type params} {
    global devinfo
    set params [dict merge [sky130::${type}_defaults] $params]
    set params [sky130::${type}_check $params]
    set name ${type}_[magic::get_gencell_hash $params]
    if {![info exists devinfo($name)]} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        writeall force $name
        popstack
        set info [dict create sd {} gt {} cap {}]
        set section ""
        set xmax 0; set ymax 0
        set f [open $name.mag]
        foreach line [split [read $f] \n] {
            if {[regexp {^<< (\S+) >>} $line -> section]} continue
            if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                dict set info bbx [expr {$x2 / 200.0}]
                dict set info bby [expr {$y2 / 200.0}]
            }
            if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
            set xmax [expr {max($xmax, abs($x1), abs($x2))}]
            set ymax [expr {max($ymax, abs($y1), abs($y2))}]
            set cx [expr {($x1 + $x2) / 400.0}]
            set cy [expr {($y1 + $y2) / 400.0}]
            switch $section {
                ndiffc - pdiffc {
                    dict lappend info sd $cx
                    dict set info sdy [expr {($y2 - $y1) / 400.0}]
                    dict set info sdc $cy
                }
                polycont {
                    if {$cx ni [dict get $info gt]} { dict lappend info gt $cx }
                    if {$cy > 0} { dict set info gty $cy } else { dict set info gby $cy }
                }
                mimcapcontact { dict set info cap [list $cx $cy] }
                mimcap {
                    if {![dict exists $info capl]} { dict set info capl 1e9; dict set info capr -1e9; dict set info capt -1e9; dict set info capb 1e9 }
                    dict set info capl [expr {min([dict get $info capl], $x1 / 200.0)}]
                    dict set info capr [expr {max([dict get $info capr], $x2 / 200.0)}]
                    dict set info capt [expr {max([dict get $info capt], $y2 / 200.0)}]
                    dict set info capb [expr {min([dict get $info capb], $y1 / 200.0)}]
                }
            }
        }
        close $f
        if {![dict exists $info bbx]} {
            dict set info bbx [expr {$xmax / 200.0}]
            dict set info bby [expr {$ymax / 200.0}]
        }
        dict set info sd [lsort -real [dict get $info sd]]
        dict set info gt [lsort -real [dict get $info gt]]
        set devinfo($name) $info
    }
    return $name
}

# Places a device centred at (x, y); returns its contacts in block coordinates
proc dev {inst type params x y} {
    global devinfo
    set name [devcell $type $params]
    box values 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u $y]
    identify $inst
    set info $devinfo($name)
    set sd {}
    foreach c [dict get $info sd] { lappend sd [expr {$x + $c}] }
    set d [dict create x $x y $y sd $sd bbx [dict get $info bbx] bby [dict get $info bby]]
    if {[dict exists $info sdy]} {
        dict set d sdy [dict get $info sdy]
        dict set d sdc [expr {$y + [dict get $info sdc]}]
        foreach k {gty gby} {
            if {[dict exists $info $k]} { dict set d $k [expr {$y + [dict get $info $k]}] }
        }
        set g {}; foreach c [dict get $info gt] { lappend g [expr {$x + $c}] }; dict set d gt $g
    } else {
        lassign [dict get $info cap] cx cy
        dict set d cap [list [expr {$x + $cx}] [expr {$y + $cy}]]
        foreach k {capl capr capt capb} { dict set d $k [expr {[dict get $info $k] + ($k in {capl capr} ? $x : $y)}] }
    }
    return $d
}

# Ties a diffusion column to the device's own guard ring in local interconnect
proc tie {d column} {
    set x [lindex [dict get $d sd] $column]
    set ring [expr {$x < [dict get $d x] ? [dict get $d x] - [dict get $d bbx] : [dict get $d x] + [dict get $d bbx]}]
    set h [expr {max([dict get $d sdy], 0.09)}]
    r li $ring [expr {[dict get $d sdc] - $h}] $x [expr {[dict get $d sdc] + $h}]
}

# Runs both sides of the guard ring to a rail at height rail
proc ring_to_rail {d rail} {
    foreach side {-1 1} {
        set x [expr {[dict get $d x] + $side * [dict get $d bbx]}]
        r m1 [expr {$x - 0.115}] [dict get $d y] [expr {$x + 0.115}] $rail
    }
}

# Single-finger transistor pair across a routing band. A normal pair has the PMOS above the band
# and the NMOS below, a flipped pair the reverse. Drains face side (1 right, -1 left); with tie
# "both" the drain is tied too. Gate "bar" joins both gates in the band, and outer keeps the far
# gate contact of the devices it names.
proc pair {name x btop bbot ptype pparams ntype nparams args} {
    set o [dict merge {flip 0 side 1 gate bar tie source prail {} nrail {} outer {}} $args]
    if {[dict get $o flip]} {
        lappend pparams topc 1 botc 0; lappend nparams topc 0 botc 1
    } else {
        lappend pparams topc 0 botc 1; lappend nparams topc 1 botc 0
    }
    if {"p" in [dict get $o outer]} { lappend pparams topc 1 botc 1 }
    if {"n" in [dict get $o outer]} { lappend nparams topc 1 botc 1 }
    set p [devcell $ptype $pparams]
    set n [devcell $ntype $nparams]
    global devinfo
    set pby [dict get $devinfo($p) bby]
    set nby [dict get $devinfo($n) bby]
    if {[dict get $o flip]} {
        set yn [expr {$btop + $nby + 0.3}]
        set yp [expr {$bbot - $pby - 0.3}]
    } else {
        set yp [expr {$btop + $pby + 0.3}]
        set yn [expr {$bbot - $nby - 0.3}]
    }
    set dp [dev ${name}p $ptype $pparams $x $yp]
    set dn [dev ${name}n $ntype $nparams $x $yn]
    set side [dict get $o side]

    # band-facing gate pads
    if {[dict get $o flip]} {
        set gp [dict get $dp gty]; set gn [dict get $dn gby]
    } else {
        set gp [dict get $dp gby]; set gn [dict get $dn gty]
    }
    set pg [dict get $dp gt]
    if {[llength $pg] > 1} {
        r m1 [expr {[lindex $pg 0] - 0.145}] [expr {$gp - 0.115}] [expr {[lindex $pg end] + 0.145}] [expr {$gp + 0.115}]
    }
    if {[dict get $o gate] eq "bar"} {
        r m1 [expr {$x - 0.145}] $gp [expr {$x + 0.145}] $gn
    }

    # drains and ties
    set out {}
    foreach d [list $dp $dn] {
        set cols [dict get $d sd]
        set drain [expr {$side > 0 ? 1 : 0}]
        set source [expr {1 - $drain}]
        if {[dict get $o tie] ne "none"} { tie $d $source }
        if {[dict get $o tie] eq "both"} { tie $d $drain }
        lappend out [lindex $cols $drain] [lindex $cols $source]
    }
    if {[dict get $o prail] ne ""} { ring_to_rail $dp [dict get $o prail] }
    if {[dict get $o nrail] ne ""} { ring_to_rail $dn [dict get $o nrail] }
    lassign $out pd ps nd ns
    return [dict create p $dp n $dn gp $gp gn $gn pd $pd ps $ps nd $nd ns $ns yp [dict get $dp sdc] yn [dict get $dn sdc]]
}

# Inverter: input stub to inx at height level (via1, or via1 and via2 with stack 1; none for an
# inverter fed at a gate contact), output joined in metal2 through the band at height jog
proc inverter {name x btop bbot ptype pparams ntype nparams inx level jog args} {
    set o [dict merge {stack 1} $args]
    set q [pair $name $x $btop $bbot $ptype $pparams $ntype $nparams {*}[dict remove $o stack]]
    if {$inx ne "none"} {
        w1 $x $level [expr {$x + $inx}] $level
        if {[dict get $o stack]} { v12 [expr {$x + $inx}] $level } else { v1 [expr {$x + $inx}] $level }
    }
    set pd [dict get $q pd]; set nd [dict get $q nd]
    v1 $pd [dict get $q yp]
    v1 $nd [dict get $q yn]
    w2 $pd [dict get $q yp] $pd $jog
    w2 $pd $jog $nd $jog
    w2 $nd $jog $nd [dict get $q yn]
    if {$inx ne "none"} { dict set q in [list [expr {$x + $inx}] $level] }
    return $q
}

proc rail {y x1 x2} { r m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}] }

# Feeds a stage's gate contact at (x, gy) from an output column at x0, starting at height y0
proc feed {x0 y0 gy x} {
    w2 $x0 $y0 $x0 $gy
    w2 $x0 $gy $x $gy
    v1x $x $gy
}

# Block

cellname rename (UNNAMED) yt_osc
load yt_osc
snap internal

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set phvt sky130_fd_pr__pfet_01v8_hvt
set ring {viagl 100 viagr 100}

# Rails span the block; the spines on the left join each supply. vring is the outermost, with
# vddb and then vss between it and the reference buffer and retiming delay. With vring innermost
# the clock wire ran beside it, 0.49 fF of coupling, about 3.5 mV on vring at each clock edge.
set left -24.4
set right 15.7
set spine_vring -24.0
set spine_vddb -23.2
set spine_vss -22.4

# half height of a device's guard ring
proc half {type params} {
    global devinfo
    return [dict get $devinfo([devcell $type $params]) bby]
}

# Rows from the top down: each returns its band and the rail below it
proc row {railtop htop band hbot} {
    set btop [expr {$railtop - 2 * $htop - 0.6}]
    set bbot [expr {$btop - $band}]
    return [list $btop $bbot [expr {$bbot - 2 * $hbot - 0.6}]]
}

set tapn [concat {w 0.42 l 0.15} $ring]
set tapp [concat {w 0.42 l 0.15} $ring]
set tapph [concat {w 0.5 l 0.15} $ring]
set tapn2 [concat {w 0.64 l 0.15} $ring]
# sampler pass gates, wider than the taps (ip/yt_osc.spice)
set samp [concat {w 0.84 l 0.15} $ring]
set ringp {w 2.7 l 0.18 topc 1 botc 1 guard 0}
set ringn {w 0.81 l 0.18 topc 1 botc 1 guard 0}
set h_n [half $nfet [concat $tapn topc 1 botc 0]]
set h_p [half $pfet [concat $tapp topc 1 botc 0]]
set h_p2 [half $pfet [concat $tapp topc 1 botc 0 topc 1 botc 1]]
set h_n2 [half $nfet [concat $tapn topc 0 botc 1 topc 1 botc 1]]
set rp [dict get $devinfo([devcell $pfet $ringp])]
set rn [dict get $devinfo([devcell $nlvt $ringn])]
set h_rtop [expr {(0.5 - [dict get $rp gby] + [dict get $rp gty] + 0.545 - 0.6) / 2}]
set h_rbot [expr {(0.5 + [dict get $rn gty] - [dict get $rn gby] + 0.545 - 0.6) / 2}]
set h_ph [half $phvt [concat $tapph topc 0 botc 1]]
set h_nb [half $nfet [concat $tapn2 topc 0 botc 1 topc 1 botc 1]]
# third stages of the sampler taps
set t3p [concat {w 2.0 l 0.15} $ring]
set t3n [concat {w 1.0 l 0.15} $ring]
set h_p3 [half $pfet [concat $t3p topc 0 botc 1 topc 1 botc 1]]
set h_n3 [half $nfet [concat $t3n topc 1 botc 0]]

# Second stages of the buffer, counter and dummy taps; first stages of those taps; the ring;
# first, second and third stages of the sampler taps
set y_top 40.0
lassign [row $y_top $h_ph 0.7 $h_nb] a2_top a2_bot y_a2_bot
lassign [row $y_a2_bot $h_n 0.7 $h_p2] a1_top a1_bot y_a1_bot
lassign [row $y_a1_bot $h_rtop 3.0 $h_rbot] ring_band_top ring_band_bot y_ring_bot
lassign [row $y_ring_bot $h_n2 0.7 $h_p] b1_top b1_bot y_b1_bot
set y_b2_top [expr {$y_b1_bot - 0.8}]
lassign [row $y_b2_top $h_nb 0.7 $h_ph] b2_top b2_bot y_b2_bot
lassign [row $y_b2_bot $h_p3 0.7 $h_n3] b3_top b3_bot y_b3_bot
set y_row4_top [expr {$y_b3_bot - 0.8}]
foreach {y net} [list $y_top vddb $y_a2_bot vss $y_a1_bot vring $y_ring_bot vss $y_b1_bot vring $y_b2_top vss $y_b2_bot vddb \
    $y_b3_bot vss $y_row4_top vddb] {
    rail $y $left $right
    set railnet($y) $net
}

# Columns: ring stage k at rx(k), its taps and sampler in column col(k) under its NMOS
set ring_pitch 2.6
foreach k {1 2 3} {
    set rx($k) [expr {($k - 1) * $ring_pitch}]
    set col($k) $rx($k)
}

# Ring band: a vring shield, the three node lines and a vss shield, in metal1. Every line runs
# the width of the ring, so the three nodes carry equal wire.
set line_x1 [expr {$rx(1) - 0.25}]
set line_x2 [expr {$rx(3) + 0.8}]
set i 0
foreach net {vring n1 n2 n3 vss} {
    set level($net) [expr {$ring_band_top - 0.3 - 0.6 * $i}]
    w1 [expr {$net in {vring vss} ? $rx(1) - 1.45 : $line_x1}] $level($net) $line_x2 $level($net) 0.23
    incr i
}
set sx [expr {$rx(1) - 1.45}]
w1 $sx $y_a1_bot $sx $level(vring) 0.23
w1 $sx $level(vring) $line_x1 $level(vring) 0.23
w1 $sx $y_ring_bot $sx $level(vss) 0.23
w1 $sx $level(vss) $line_x1 $level(vss) 0.23

# Ring stages on vring, without guard rings of their own: the taps' rings beside them tie
# their well and substrate. The gate crosses the band in local interconnect under the node
# lines; the NMOS sits under the PMOS.
foreach k {1 2 3} {
    set in n$k
    set out n[expr {$k % 3 + 1}]
    set p [dev xr${k}p $pfet $ringp $rx($k) [expr {$ring_band_top + 0.5 - [dict get $rp gby]}]]
    set n [dev xr${k}n $nlvt $ringn $rx($k) [expr {$ring_band_bot - 0.5 - [dict get $rn gty]}]]

    # sources out to the side in local interconnect, then up or down to the rail
    foreach {c tx d rail} [list 0 [expr {$rx($k) - 0.75}] $p $y_a1_bot 0 [expr {$rx($k) - 0.75}] $n $y_ring_bot] {
        set sx [lindex [dict get $d sd] $c]
        set sy [dict get $d sdc]
        r li [expr {min($sx, $tx) - 0.085}] [expr {$sy - 0.17}] [expr {max($sx, $tx) + 0.085}] [expr {$sy + 0.17}]
        pad m1 $tx $sy 0.145 0.115; pad mcon $tx $sy 0.085 0.085
        r m1 [expr {$tx - 0.115}] $sy [expr {$tx + 0.115}] $rail
    }
    set jump_p($k) [list $rx($k) [dict get $p gty]]
    set jump_n($k) [list $rx($k) [dict get $n gby]]

    # gate: a local-interconnect bar down to the NMOS
    set gp [dict get $p gby]
    set gn [dict get $n gty]
    set gx $rx($k)
    set lt [expr {$ring_band_top + 0.11}]
    set lb [expr {$ring_band_bot - 0.11}]
    r m1 [expr {$gx - 0.145}] [expr {$lt - 0.145}] [expr {$gx + 0.145}] $gp
    r m1 [expr {$gx - 0.145}] $gn [expr {$gx + 0.145}] [expr {$lb + 0.145}]
    pad mcon $gx $lt 0.085 0.085
    pad mcon $gx $lb 0.085 0.085
    r li [expr {$gx - 0.115}] $lb [expr {$gx + 0.115}] $lt
    pad mcon $gx $level($in) 0.085 0.085

    # drains onto the output line
    set pd [lindex [dict get $p sd] 1]
    set nd [lindex [dict get $n sd] 1]
    v1 $pd [dict get $p sdc]; v1 $pd $level($out)
    w2 $pd [dict get $p sdc] $pd $level($out)
    v1 $nd [dict get $n sdc]; v1 $nd $level($out)
    w2 $nd [dict get $n sdc] $nd $level($out)
}
r nwell [expr {$rx(1) - 1.5}] [expr {$ring_band_top + 0.035}] [expr {$rx(3) + 1.5}] [expr {$a1_bot - 0.035}]

# First stages on vring: the buffer, counter and dummy taps above the ring, the sampler taps
# below it, so each node drives one tap each way. Each tap's gate is reached from the ring
# stage's own gate contact on the far side of the ring, across the rail in metal2.
array set tap_above {1 b 2 c 3 d}
foreach k {1 2 3} {
    set c $col($k)
    set la [expr {($a1_top + $a1_bot) / 2}]
    set a [inverter xta$tap_above($k) $c $a1_top $a1_bot $pfet $tapp $nfet $tapn none $la $la \
        flip 1 outer p prail $y_a1_bot nrail $y_a2_bot]
    set lb [expr {($b1_top + $b1_bot) / 2}]
    set b [inverter xtas$k $c $b1_top $b1_bot $pfet $tapp $nfet $tapn none $lb $lb \
        flip 1 outer n prail $y_b1_bot nrail $y_ring_bot]
    lassign $jump_p($k) jx jy
    set ty [dict get [dict get $a p] gby]
    v1x $jx $jy; v1x $jx $ty; w2 $jx $jy $jx $ty
    lassign $jump_n($k) jx jy
    set ty [dict get [dict get $b n] gty]
    v1x $jx $jy; v1x $jx $ty; w2 $jx $jy $jx $ty

    # second stages on vddb, fed at the outer gate contact, output on the left
    set l2 [expr {($a2_top + $a2_bot) / 2}]
    set q [inverter xtb$tap_above($k) $c $a2_top $a2_bot $phvt $tapph $nfet $tapn2 none $l2 $l2 \
        side -1 outer n prail $y_top nrail $y_a2_bot]
    feed [dict get $a nd] [dict get $a yn] [dict get [dict get $q n] gby] $c
    set tap_out($tap_above($k)) [dict get $q pd]
    set tap_band($tap_above($k)) $l2

    set l2 [expr {($b2_top + $b2_bot) / 2}]
    set q [inverter xtbs$k $c $b2_top $b2_bot $phvt $tapph $nfet $tapn2 none $l2 $l2 \
        flip 1 side -1 outer n prail $y_b2_bot nrail $y_b2_top]
    feed [dict get $b pd] [dict get $b yp] [dict get [dict get $q n] gty] $c

    # third stages on vddb, fed at the PMOS's outer gate contact from the second stage's output
    # in the same column, output on the left
    set l3 [expr {($b3_top + $b3_bot) / 2}]
    set r [inverter xtcs$k $c $b3_top $b3_bot $pfet $t3p $nfet $t3n none $l3 $l3 \
        side -1 outer p prail $y_b2_bot nrail $y_b3_bot]
    feed [dict get $q pd] [dict get $q yp] [dict get [dict get $r p] gty] $c
    set tap_out(s$k) [dict get $r pd]
    set tap_out_y(s$k) [dict get $r yp]
}
r nwell [expr {$col(1) - 1.3}] [expr {$a2_top + 0.035}] [expr {$col(3) + 4.0}] [expr {$y_top + 0.3}]
r nwell [expr {$col(1) - 1.3}] [expr {$a1_bot - 0.035}] [expr {$col(3) + 1.3}] [expr {$y_a1_bot}]
r nwell [expr {$col(1) - 1.3}] [expr {$b1_bot - 0.035}] [expr {$col(3) + 1.3}] $y_b1_bot
r nwell [expr {$col(1) - 1.3}] [expr {$b3_top + 0.035}] [expr {$col(3) + 1.3}] [expr {$b2_bot - 0.035}]

# Dummy load beside the dummy tap's second stage, every terminal but the gate on its supply
set xd [expr {$col(3) + 2.6}]
set q [pair xdl $xd $a2_top $a2_bot $pfet [concat {w 0.84 l 0.15} $ring] $nfet $tapn \
    tie both prail $y_top nrail $y_a2_bot]
set ly [expr {$a2_bot + 0.2}]
w1 $xd $ly [expr {$xd - 0.5}] $ly
v12 [expr {$xd - 0.5}] $ly
v2 $tap_out(d) $ly
w3 $tap_out(d) $ly [expr {$xd - 0.5}] $ly

# Sampler and reference row
set row4_band_top [expr {$y_row4_top - 8.9}]
set row4_band_bot [expr {$row4_band_top - 3.6}]
set y_row4_bot [expr {$row4_band_bot - 5.0}]
rail $y_row4_bot $left $right
set railnet($y_row4_bot) vss
set band4 {}
foreach i {0 1 2 3 4} { lappend band4 [expr {$row4_band_top - 0.4 - 0.7 * $i}] }

# Band levels of the sampler and reference row: refp, refn, refb, short links A, short links B
lassign $band4 lev_refp lev_refn lev_refb lev_a lev_b
set jog4 [expr {$row4_band_bot + 0.25}]

# Samplers under their taps: sample on the left column, hold on the right
foreach k {1 2 3} {
    set x0 $col($k)
    set q [pair xs$k $x0 $row4_band_top $row4_band_bot $pfet $samp $nfet $samp \
        gate split tie none prail $y_row4_top nrail $y_row4_bot]
    set ps [dict get $q ps]; set pd [dict get $q pd]
    v1 $ps [dict get $q yp]; v1 $ps [dict get $q yn]
    v1 $pd [dict get $q yp]; v1 $pd [dict get $q yn]
    w2 $tap_out(s$k) $tap_out_y(s$k) $ps [dict get $q yn]
    w2 $pd [dict get $q yp] $pd [dict get $q yn]
    set hold_x($k) $pd
    set hold_y($k) [dict get $q yn]
    # refp on the PMOS gate, refn on the NMOS gate
    w1 $x0 [expr {[dict get $q gp] - 0.03}] $x0 $lev_refp 0.29
    w1 $x0 $lev_refp [expr {$x0 + 0.65}] $lev_refp
    v12 [expr {$x0 + 0.65}] $lev_refp
    w1 $x0 [expr {[dict get $q gn] + 0.03}] $x0 $lev_refn 0.29
    w1 $x0 $lev_refn [expr {$x0 - 0.65}] $lev_refn
    v12 [expr {$x0 - 0.65}] $lev_refn
}

# Reference buffer and retiming delay
set b4 [list $row4_band_top $row4_band_bot]
set xb -13.0
set q [inverter xrb $xb {*}$b4 $pfet [concat {w 2.0 l 0.15} $ring] $nfet [concat {w 2.5 l 0.15} $ring] \
    -0.5 $lev_a $jog4 stack 0 prail $y_row4_top nrail $y_row4_bot]
set ref_in [dict get $q in]
set refb_x [dict get $q nd]
v2 $refb_x $lev_refb

set xp -7.8
set q [pair xrg $xp {*}$b4 $pfet [concat {w 0.5 l 0.15} $ring] $nfet [concat {w 2.5 l 0.15} $ring] \
    gate split tie none prail $y_row4_top nrail $y_row4_bot]
foreach c {ps pd} {
    set cx [dict get $q $c]
    v1 $cx [dict get $q yp]; v1 $cx [dict get $q yn]
    w2 $cx [dict get $q yp] $cx [dict get $q yn]
}
v2 [dict get $q ps] $lev_refb
v2 [dict get $q pd] $lev_a
set refpass_x [dict get $q pd]
# pass gate always on: PMOS gate to vss, NMOS gate to vddb
set gy [expr {$row4_band_top - 0.35}]
w1 $xp [expr {[dict get $q gp] - 0.03}] $xp $gy 0.29
w1 $xp $gy [expr {$xp - 0.65}] $gy
v1 [expr {$xp - 0.65}] $gy
w2 [expr {$xp - 0.65}] $gy [expr {$xp - 0.65}] $y_row4_bot
v1 [expr {$xp - 0.65}] $y_row4_bot
set gy [expr {$row4_band_bot + 0.35}]
w1 $xp [expr {[dict get $q gn] + 0.03}] $xp $gy 0.29
w1 $xp $gy [expr {$xp + 0.65}] $gy
v1 [expr {$xp + 0.65}] $gy
w2 [expr {$xp + 0.65}] $gy [expr {$xp + 0.65}] $y_row4_top
v1 [expr {$xp + 0.65}] $y_row4_top

set q [inverter xrp -5.2 {*}$b4 $pfet [concat {w 5.0 l 0.15} $ring] $nfet [concat {w 0.5 l 0.15} $ring] \
    -0.5 $lev_a $jog4 prail $y_row4_top nrail $y_row4_bot]
v2 [dict get $q nd] $lev_refp
w3 $refpass_x $lev_a [expr {-5.2 - 0.5}] $lev_a
w3 [dict get $q nd] $lev_refp [expr {$col(3) + 0.65}] $lev_refp

set q [inverter xrm -10.4 {*}$b4 $pfet [concat {w 4.0 l 0.15} $ring] $nfet [concat {w 0.5 l 0.15} $ring] \
    -0.5 $lev_refb $jog4 prail $y_row4_top nrail $y_row4_bot]
set refmid_x [dict get $q nd]
v2 $refmid_x $lev_b

set q [inverter xrn -2.6 {*}$b4 $pfet [concat {w 1.0 l 0.15} $ring] $nfet [concat {w 2.0 l 0.15} $ring] \
    -0.5 $lev_b $jog4 prail $y_row4_top nrail $y_row4_bot]
v2 [dict get $q nd] $lev_refn
w3 $refmid_x $lev_b [expr {-2.6 - 0.5}] $lev_b
w3 [dict get $q nd] $lev_refn [expr {$col(3) - 0.65}] $lev_refn

set q [inverter xd1 -15.6 {*}$b4 $pfet [concat {w 0.42 l 0.5} $ring] $nfet [concat {w 0.42 l 0.5} $ring] \
    -0.5 $lev_refb $jog4 prail $y_row4_top nrail $y_row4_bot]
set d1_x [dict get $q nd]
v2 $d1_x $lev_a
w3 [expr {-15.6 - 0.5}] $lev_refb [expr {-7.8 - 0.22}] $lev_refb

set q [inverter xd2 -18.2 {*}$b4 $pfet [concat {w 0.42 l 0.5} $ring] $nfet [concat {w 0.42 l 0.5} $ring] \
    -0.5 $lev_a $jog4 prail $y_row4_top nrail $y_row4_bot]
w3 $d1_x $lev_a [expr {-18.2 - 0.5}] $lev_a
set d2_x [dict get $q nd]
v2 $d2_x $lev_b

set q [inverter xd3 -20.8 {*}$b4 $pfet [concat {w 1.0 l 0.15} $ring] $nfet [concat {w 0.5 l 0.15} $ring] \
    -0.5 $lev_b $jog4 prail $y_row4_top nrail $y_row4_bot]
w3 $d2_x $lev_b [expr {-20.8 - 0.5}] $lev_b
set clock_x [dict get $q nd]
set clock_y [dict get $q yn]
r nwell [expr {-20.8 - 1.4}] [expr {$row4_band_top + 0.035}] [expr {$col(3) + 1.3}] [expr {$y_row4_top + 0.3}]

# Hold capacitors, hold and clock wires, flip-flops
set y_cap_a [expr {$y_row4_bot - 2.04}]
set y_cap_b [expr {$y_cap_a - 2.6}]
set y_hold [expr {$y_cap_b - 2.1}]
set y_clock [expr {$y_hold - 0.7}]
set y_ff [expr {$y_clock - 3.25}]

# Flip-flops between well taps; the rails are joined to the block's
set ff_x {-8.0 -0.18 7.64}
foreach x [concat [expr {-8.0 - 0.46}] -0.64 7.18 15.0] {
    box values 0 0 0 0
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [u $x] [u $y_ff]
}
set k 0
foreach x $ff_x {
    box values 0 0 0 0
    getcell sky130_fd_sc_hd__dfxtp_1 child 0 0 parent [u $x] [u $y_ff]
    identify xff$k
    incr k
}
rail [expr {$y_ff + 2.72}] $left $right
rail $y_ff $left $right
set railnet([expr {$y_ff + 2.72}]) vddb
set railnet($y_ff) vss

proc mcon {x y} { pad m1 $x $y 0.145 0.115; pad mcon $x $y 0.085 0.085 }

# Hold capacitors: the top plate is reached from above the plate, the bottom plate is tied to
# the rail above. The middle one sits lower so that the three fit the sampler pitch.
foreach k {1 2 3} {
    set x $hold_x($k)
    set y [expr {$k == 2 ? $y_cap_b : $y_cap_a}]
    set c [dev xch$k sky130_fd_pr__cap_mim_m3_1 {w 1 l 1 wmin 1 lmin 1} [expr {$x + 0.63}] $y]
    set stack [expr {[dict get $c capt] + 1.34 + 0.35}]
    v2 $x $stack; v3 $x $stack
    w4 $x $stack $x [lindex [dict get $c cap] 1]
    set bx [expr {$x + 0.63 + 0.4}]
    v2 $bx $y
    w2 $bx $y $bx $y_row4_bot
    v1 $bx $y_row4_bot

    # hold wire down to the flip-flop's D
    set fx [expr {[lindex $ff_x [expr {$k - 1}]] + 1.51}]
    set fy [expr {$y_ff + 0.885}]
    w2 $x $hold_y($k) $x $y_hold
    v2 $x $y_hold
    w3 $x $y_hold $fx $y_hold
    v2 $fx $y_hold
    w2 $fx $y_hold $fx $fy
    mcon $fx $fy
    v1 $fx $fy

    # clock and state
    set cx [expr {[lindex $ff_x [expr {$k - 1}]] + 0.265}]
    set cy [expr {$y_ff + 1.19}]
    v2 $cx $y_clock
    w2 $cx $y_clock $cx $cy
    mcon $cx $cy
    v1 $cx $cy
    set qx [expr {[lindex $ff_x [expr {$k - 1}]] + 7.19}]
    mcon $qx [expr {$y_ff + 1.0}]
    pad m1 $qx [expr {$y_ff + 1.0}] 0.145 0.2
    label_at state[expr {$k - 1}] m1 $qx [expr {$y_ff + 1.0}]
}
w2 $clock_x $clock_y $clock_x $y_clock
v2 $clock_x $y_clock
w3 $clock_x $y_clock [expr {[lindex $ff_x 2] + 0.265}] $y_clock

# vring capacitor over the ring: top plate to the vring rail beside it, bottom plate down to the
# vss rail
set cy [expr {($y_a1_bot + $y_ring_bot) / 2}]
set c [dev xcdec sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} [expr {$rx(2) + 0.73}] $cy]
set sx [expr {[dict get $c capl] - 1.34 - 0.45}]
v1 $sx $y_a1_bot; v2 $sx $y_a1_bot; v3 $sx $y_a1_bot
w4 $sx $y_a1_bot {*}[dict get $c cap] 1.0
set bx [expr {[dict get $c capr] + 0.6}]
set by [expr {[dict get $c capb] - 0.2 + 0.4}]
v2 $bx $by; w2 $bx $by $bx $y_ring_bot; v1 $bx $y_ring_bot

# Supply spines
foreach {x net} [list $spine_vss vss $spine_vddb vddb $spine_vring vring] {
    w2 $x $y_ff $x $y_top 0.4
    foreach y [array names railnet] {
        if {$railnet($y) eq $net} { v1 $x $y }
    }
}

# Ports
label_at vring m1 [expr {$left + 0.3}] $y_a1_bot
label_at vddb m1 [expr {$left + 0.3}] $y_top
label_at vss m1 [expr {$left + 0.3}] $y_ring_bot
label_at ref m2 {*}$ref_in
label_at ph_buf m2 $tap_out(b) $tap_band(b)
label_at ph_cnt m2 $tap_out(c) $tap_band(c)

# Write
select top cell
property FIXED_BBOX [box values]
writeall force
gds write yt_osc.gds
quit -noprompt
