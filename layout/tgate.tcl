# whelkmux transmission gate layout

# Device model, total W and L (um) and fingers, as in the schematic
array set size {
    pass_n   {nfet_01v8 2    0.15 1}
    pass_p   {pfet_01v8 2    0.15 1}
    invert_p {pfet_01v8 0.84 0.18 1}
    invert_n {nfet_01v8 0.42 0.15 1}
}

# Size reasons
#   pass_n    under 2.2 kOhm up to 0.6 V in at ss, -40 C, 1.62 V, a fifth of the
#             10 kOhm source; a wider switch only adds charge injection on muxout
#   pass_p    the nfet's size, so that the two gate overlaps cancel at turn-off
#   invert_p  L 0.18 cuts its off-state leakage at full VSD from 146 nA to 8 nA at ff, 125 C
#   invert_n  minimum, it drives only the pass pfet's gate

set cellname tgate
source [file join [file dirname [info script]] lib.tcl]

# Make a device cell from the size table, with its gate pads on one side
proc device {key side} {
    lassign [fingers $key] model width length count
    set top [expr {$side eq "top"}]
    return [make_cell $model w $width l $length nf $count guard 0 topc $top botc [expr {!$top}]]
}

# Feed a gate at (x, y) from its net's bus
proc feed {x y net} {
    global bus stops
    via1 $x $y
    hwire $y $x $bus($net)
    via1 $bus($net) $y
    lappend stops($net) $y
}

drc off
load $cellname
box 0um 0um 0um 0um

set width 6.0
set pin_y $leaf_row(pin)
set vdd_y [expr {$leaf_row(height) - $leaf_row(rail) / 2}]

# Gate feeds along the bottom and the top, each a drop beyond its gate pad
set feed_y(bottom) 1.2
set feed_y(top) [expr {$leaf_row(height) - 1.2}]
set drop 0.35

# Pass devices in one column, the nfet's gate toward vss and the pfet's toward vdd

set pass_x 1.6
set cell(pass_n) [device pass_n bottom]
place pass_n $cell(pass_n) $pass_x [expr {$feed_y(bottom) + $drop - [pad_y $cell(pass_n) bottom]}]
set cell(pass_p) [device pass_p top]
place pass_p $cell(pass_p) $pass_x [expr {$feed_y(top) - $drop - [pad_y $cell(pass_p) top]}]

# Inverter in the next column, its gates facing each other

set invert_x [expr {$pass_x + 1.6}]
set cell(invert_n) [device invert_n top]
set cell(invert_p) [device invert_p bottom]
lassign $geometry($cell(invert_n),bbox) - y1
place invert_n $cell(invert_n) $invert_x [expr {$leaf_row(rail) + 1.0 - $y1}]
lassign $geometry($cell(invert_p),bbox) - - - y2
place invert_p $cell(invert_p) $invert_x [expr {$leaf_row(height) - $leaf_row(rail) - 1.0 - $y2}]

# Rails, and one n-well over both pfets up to its tap under vdd

rails $width
lassign [bbox pass_p] x1 y1
lassign [bbox invert_p] - y2 x2
set well_bottom [expr {min($y1, $y2)}]
paint_rect nwell $x1 $well_bottom $x2 $vdd_y
tap_strip n [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $vdd_y

# Join a across the pass devices' left strips and b across their right strips

foreach index {0 1} {
    lassign [strip pass_n $index] x - y1
    lassign [strip pass_p $index] - y2
    vwire $x $y1 $y2 metal1 0.23
}

# Run a in from the left edge and b out to the right edge; b's via sits higher,
# clear of a's, and b steps down to the pin height beyond it

lassign [strip pass_n 0] a_x
lassign [strip pass_n 1] b_x
set b_via_y [expr {$pin_y + 0.6}]
set b_step_x [expr {$b_x + 0.6}]
via1 $a_x $pin_y
hwire $pin_y 0 $a_x metal2 0.4
via1 $b_x $b_via_y
hwire $b_via_y $b_x $b_step_x metal2 0.4
vwire $b_step_x $pin_y $b_via_y metal2 0.4
hwire $pin_y $b_step_x $width metal2 0.4

# Tie the inverter's sources to the rails

lassign [strip invert_n 0] x y1
vwire $x 0 $y1 metal1 0.23
lassign [strip invert_p 0] x - y2
vwire $x $y2 $leaf_row(height) metal1 0.23

# Gate nets on metal1 buses right of the inverter; each gate is fed on metal2

set bus(sel_b) [expr {$invert_x + 0.75}]
set bus(sel) [expr {$bus(sel_b) + 0.6}]

# Join the inverter's drains onto the sel_b bus

foreach instance {invert_n invert_p} {
    lassign [strip $instance 1] x y1 y2
    set y [expr {($y1 + $y2) / 2}]
    hwire $y $x $bus(sel_b) metal1 0.23
    lappend stops(sel_b) $y
}

# Join the inverter's gates, and feed them from sel at the sel pad's height

set sel_pad_y 3.2
lassign [lindex [pads invert_n top] 0] x1 y1 x2
lassign [lindex [pads invert_p bottom] 0] - - - y2
vwire $invert_x $y1 $y2 metal1 [expr {$x2 - $x1}]
feed $invert_x $sel_pad_y sel

# Feed the pass gates, each a drop beyond its gate pad

set gates {
    {pass_n bottom sel}
    {pass_p top    sel_b}
}
foreach gate $gates {
    lassign $gate instance side net
    lassign [lindex [pads $instance $side] 0] x1 y1 x2 y2
    if {$side eq "top"} {
        vwire $pass_x $y1 $feed_y(top) metal1 [expr {$x2 - $x1}]
    } else {
        vwire $pass_x $feed_y(bottom) $y2 metal1 [expr {$x2 - $x1}]
    }
    feed $pass_x $feed_y($side) $net
}

# Run each bus from its lowest stop to its highest
foreach net {sel sel_b} {
    set list [lsort -real $stops($net)]
    vwire $bus($net) [lindex $list 0] [lindex $list end] metal1 0.23
}

# sel lands on a pad that a via2 from a metal3 wire can reach
square metal2 $bus(sel) $sel_pad_y 0.8

# Ports

port_label a metal2 0.2 $pin_y
port_label b metal2 [expr {$width - 0.2}] $pin_y
port_label sel metal2 $bus(sel) $sel_pad_y
port_label vdd metal2 0.3 $vdd_y
port_label vss metal2 0.3 [expr {$leaf_row(rail) / 2}]

save $cellname
gds write $cellname.gds
quit -noprompt
