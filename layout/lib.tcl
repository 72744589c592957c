# Layout procedures shared by the cell scripts

set unit 0.005

# Snap to the 5 nm grid
proc on_grid {value} {
    global unit
    return [expr {round($value / $unit) * $unit}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Wires, horizontal on metal2 and vertical on metal3 by default
proc hwire {y x1 x2 {layer metal2} {width 0.3}} {
    set half [expr {$width / 2}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {x y1 y2 {layer metal3} {width 0.4}} {
    set half [expr {$width / 2}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y side} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$side / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with their landing pads
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# Read a saved cell's rectangles, by layer, in um
proc read_rects {name} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set handle [open $name.mag]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {
            set scale 0.005
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $rects
}

# Make a kit device cell, save it, and note its terminals in its own frame
proc make_cell {model args} {
    global geometry cellname
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    if {[info exists geometry($name,bbox)]} {
        return $name
    }
    load $name
    save $name
    load $cellname
    set rects [read_rects $name]

    # bounding box of the drawn layers
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            set x1 [expr {min($x1, [lindex $r 0])}]
            set y1 [expr {min($y1, [lindex $r 1])}]
            set x2 [expr {max($x2, [lindex $r 2])}]
            set y2 [expr {max($y2, [lindex $r 3])}]
        }
    }
    set geometry($name,bbox) [list $x1 $y1 $x2 $y2]

    # note the metal1 strip over each diffusion contact, of 1.8 V and 5 V devices alike
    set strips {}
    foreach layer {pdiffc ndiffc mvpdiffc mvndiffc} {
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                lassign $r a b c d
                lappend strips [list [expr {($a + $c) / 2}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
            }
        }
    }
    set geometry($name,strips) [lsort -real -index 0 $strips]

    # note the gate pads above and below the channel
    set top {}
    set bottom {}
    if {[dict exists $rects polycont]} {
        foreach r [dict get $rects polycont] {
            lassign $r a b c d
            set pad [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
            if {$b > 0} {lappend top $pad} else {lappend bottom $pad}
        }
    }
    set geometry($name,top) [lsort -real -index 0 $top]
    set geometry($name,bottom) [lsort -real -index 0 $bottom]

    # resistor heads and capacitor plates
    foreach layer {xpolycontact mimcap mimcapcontact via3 metal3} {
        if {[dict exists $rects $layer]} {
            set geometry($name,$layer) [lsort -real -index 1 [dict get $rects $layer]]
        }
    }
    return $name
}

# Place a cell with its own origin at (x, y), turned clockwise by 90 degrees if asked.
# The terminal lookups below read unturned cells only; use turn_rect for a turned one.
proc place {instance name x y {turn 0}} {
    global placed
    box 0um 0um 0um 0um
    if {$turn} {
        getcell $name 90 child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $instance
    set placed($instance) [list $name [on_grid $x] [on_grid $y]]
}

# A rectangle of a cell's own frame, turned clockwise by 90 degrees
proc turn_rect {rect} {
    lassign $rect x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

# Terminals of a placed instance, in the top cell's frame
proc strip {instance index} {
    global geometry placed
    lassign $placed($instance) name x y
    lassign [lindex $geometry($name,strips) $index] xc y1 y2
    return [list [expr {$x + $xc}] [expr {$y + $y1}] [expr {$y + $y2}]]
}

proc strip_count {instance} {
    global geometry placed
    return [llength $geometry([lindex $placed($instance) 0],strips)]
}

proc pads {instance side} {
    global geometry placed
    lassign $placed($instance) name x y
    set result {}
    foreach pad $geometry($name,$side) {
        lassign $pad a b c d
        lappend result [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
    }
    return $result
}

# Centre line of a made cell's gate pads on one side, in the cell's own frame
proc pad_y {name side} {
    global geometry
    lassign [lindex $geometry($name,$side) 0] - y1 - y2
    return [expr {($y1 + $y2) / 2}]
}

proc bbox {instance} {
    global geometry placed
    lassign $placed($instance) name x y
    lassign $geometry($name,bbox) a b c d
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
}

# Join every gate pad on one side with a metal1 bar; return the bar
proc gate_bar {instance side} {
    set list [pads $instance $side]
    lassign [lindex $list 0] x1 y1
    lassign [lindex $list end] - - x2 y2
    paint_rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Drop a via from a strip onto a metal2 track at y
proc strip_via {instance index y} {
    lassign [strip $instance $index] x
    via1 $x $y
    return $x
}

# Draw a tap ring around an inner box, with contacts on the straight runs and
# metal1 all round, and return the centre lines of its metal1 (left, bottom,
# right, top)
proc ring {kind x1 y1 x2 y2} {
    set t 0.17
    set corner 0.48
    if {$kind eq "n"} {
        set tap nsubdiff
        set contact nsubdiffcont
    } else {
        set tap psubdiff
        set contact psubdiffcont
    }
    set ox1 [expr {$x1 - $t}]
    set oy1 [expr {$y1 - $t}]
    set ox2 [expr {$x2 + $t}]
    set oy2 [expr {$y2 + $t}]

    # tap diffusion and local interconnect
    foreach layer [list $tap locali] {
        paint_rect $layer $ox1 $oy1 $ox2 $y1
        paint_rect $layer $ox1 $y2 $ox2 $oy2
        paint_rect $layer $ox1 $oy1 $x1 $oy2
        paint_rect $layer $x2 $oy1 $ox2 $oy2
    }

    # contacts to the tap and to metal1, short of the corners
    foreach layer [list $contact viali] {
        paint_rect $layer [expr {$ox1 + $corner}] $oy1 [expr {$ox2 - $corner}] $y1
        paint_rect $layer [expr {$ox1 + $corner}] $y2 [expr {$ox2 - $corner}] $oy2
        paint_rect $layer $ox1 [expr {$oy1 + $corner}] $x1 [expr {$oy2 - $corner}]
        paint_rect $layer $x2 [expr {$oy1 + $corner}] $ox2 [expr {$oy2 - $corner}]
    }

    # metal1 over the whole ring
    set m 0.075
    paint_rect metal1 [expr {$ox1 - $m}] [expr {$oy1 - $m}] [expr {$ox2 + $m}] [expr {$y1 + $m}]
    paint_rect metal1 [expr {$ox1 - $m}] [expr {$y2 - $m}] [expr {$ox2 + $m}] [expr {$oy2 + $m}]
    paint_rect metal1 [expr {$ox1 - $m}] [expr {$oy1 - $m}] [expr {$x1 + $m}] [expr {$oy2 + $m}]
    paint_rect metal1 [expr {$x2 - $m}] [expr {$oy1 - $m}] [expr {$ox2 + $m}] [expr {$oy2 + $m}]

    if {$kind eq "n"} {
        paint_rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
    }
    set c [expr {$t / 2}]
    return [list [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
}

# Split a size-table entry into its model, finger width, length and finger count
proc fingers {key} {
    global size
    lassign $size($key) model width length count
    return [list $model [expr {double($width) / $count}] $length $count]
}

# Label a port on metal at a point
proc port_label {name layer x y} {
    square $layer $x $y 0.4
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name FreeSans 0.2um 0 0 0 center $layer
    port make
}

# Leaf row shared by the cells that abut in a channel row: height, rail width and
# the height of the signal pins on the side edges (um)
array set leaf_row {height 10.0 rail 0.6 pin 5.0}

# Draw a horizontal tap strip on a centre line, with its contacts and metal1; an n
# tap gets its n-well
proc tap_strip {kind x1 x2 y} {
    set t 0.085
    set inset 0.2
    if {$kind eq "n"} {
        set layers {nsubdiff nsubdiffcont}
    } else {
        set layers {psubdiff psubdiffcont}
    }
    lassign $layers tap contact
    foreach layer [list $tap locali] {
        paint_rect $layer $x1 [expr {$y - $t}] $x2 [expr {$y + $t}]
    }
    foreach layer [list $contact viali] {
        paint_rect $layer [expr {$x1 + $inset}] [expr {$y - $t}] [expr {$x2 - $inset}] [expr {$y + $t}]
    }
    paint_rect metal1 [expr {$x1 - 0.075}] [expr {$y - 0.16}] [expr {$x2 + 0.075}] [expr {$y + 0.16}]
    if {$kind eq "n"} {
        paint_rect nwell [expr {$x1 - 0.2}] [expr {$y - $t - 0.2}] [expr {$x2 + 0.2}] [expr {$y + $t + 0.2}]
    }
}

# Draw vss along the bottom edge and vdd along the top, each metal1 under metal2
# with via1s, full width so that abutted cells join, and tie the substrate under
# vss. The vias and the tap stay 0.5 um or more inside the side edges.
proc rails {width} {
    global leaf_row
    set half [expr {$leaf_row(rail) / 2}]
    foreach y [list $half [expr {$leaf_row(height) - $half}]] {
        hwire $y 0 $width metal1 $leaf_row(rail)
        hwire $y 0 $width metal2 $leaf_row(rail)
        set count [expr {int(($width - 1.6) / 0.8)}]
        set step [expr {($width - 1.6) / max($count, 1)}]
        for {set index 0} {$index <= $count} {incr index} {
            via1 [expr {0.8 + $index * $step}] $y
        }
    }
    tap_strip p 0.8 [expr {$width - 0.8}] $half
}
