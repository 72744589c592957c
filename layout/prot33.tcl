# whelkmux33 input protection layout

# Device model, total W and L (um) and fingers, as in the schematic
array set size {
    nclamp  {nfet_g5v0d10v5 10 0.5 2}
    pclamp  {pfet_g5v0d10v5 10 0.5 2}
    limiter {nfet_g5v0d10v5 40 0.5 8}
}

# Series resistor, W and L (um)
array set passive {
    series {2.85 7.5}
}

# Size reasons
#   series    about 1 kOhm, as in prot
#   nclamp    sized for leakage only, as in prot, but on 5 V devices so that a pad at
#             vddh leaves it off
#   pclamp    as nclamp, with its source, gate and n-well on vddh
#   limiter   about 1.0 kOhm at 0.6 V at ss, 125 C with vlim at 1.62 V; eight 5 um
#             fingers fit the row's height, where four 10 um fingers would not

set cellname prot33
source [file join [file dirname [info script]] lib.tcl]

# Gate nets: each gate bar is tied to the rail or fed from its net's pad
set gates {
    {nclamp  bottom vss}
    {pclamp  top    vddh}
    {limiter top    vlim}
}

# Make a 5 V device in its own guard ring, with its gate pads on one side and
# metal1 on the ring's side toward its tie
proc device {key side ring} {
    lassign [fingers $key] model width length count
    set top [expr {$side eq "top"}]
    set name [make_cell $model w $width l $length nf $count guard 1 \
        topc $top botc [expr {!$top}] viagb [expr {$ring eq "bottom" ? 100 : 0}] \
        viagt [expr {$ring eq "top" ? 100 : 0}]]
    return $name
}

# Tie a gate bar to its net: vss down to the rail on metal1 (a bottom bar), any
# other net through a via at the bar's left end and metal2 along the pad line to
# its pad (a top bar). The via's metal1 stays level with the bar's lower edge, to
# keep clear of the strips below it.
proc tie {instance side net} {
    global pad_x pad_line
    lassign [gate_bar $instance $side] x1 y1 x2 y2
    if {$net eq "vss"} {
        lassign [strip $instance 0] left
        lassign [strip $instance end] right
        paint_rect metal1 [expr {$left - 0.115}] 0 [expr {$right + 0.115}] $y2
        return
    }
    set x [expr {$x1 + 0.16}]
    via1 $x [expr {$y1 + 0.16}]
    hwire $pad_line $x $pad_x($net) metal2 0.3
}

drc off
load $cellname
box 0um 0um 0um 0um

set width 31.7
set pin_y $leaf_row(pin)
set vdd_y [expr {$leaf_row(height) - $leaf_row(rail) / 2}]
set vss_y [expr {$leaf_row(rail) / 2}]

# Metal2 lines: mid at the pin height, inner under it across the limiter, and the
# pads of vddh and vlim on the line of the top gate bars
set inner_y 3.4
set pad_line 7.4

# Space between the devices' cells, each with its guard ring and well
set gap 0.6

# Place the resistor across the left of the cell, heads left (pad) and right (mid)

lassign $passive(series) series_width series_length
set series_cell [make_cell res_high_po_2p85 w $series_width l $series_length guard 0]
lassign [turn_rect $geometry($series_cell,bbox)] rx1 - rx2
set series_x [expr {1.0 - $rx1}]
place series $series_cell $series_x $pin_y 1
set heads {}
foreach head $geometry($series_cell,xpolycontact) {
    lassign [turn_rect $head] x1 - x2
    lappend heads [expr {$series_x + ($x1 + $x2) / 2}]
}
lassign [lsort -real $heads] pad_x(pad) mid_x

# Place the nfet clamp clear of the rail's tap, its gate pads toward vss

set cell(nclamp) [device nclamp bottom bottom]
lassign $geometry($cell(nclamp),bbox) x1 y1 x2
set nclamp_x [expr {$series_x + $rx2 + 1.0 - $x1}]
place nclamp $cell(nclamp) $nclamp_x [expr {0.7 - $y1}]
set right [expr {$nclamp_x + $x2}]

# Place the pfet clamp and the limiter with their top gate pads on the pad line

set cell(pclamp) [device pclamp top top]
lassign $geometry($cell(pclamp),bbox) x1 - x2
set pclamp_x [expr {$right + $gap - $x1}]
place pclamp $cell(pclamp) $pclamp_x [expr {$pad_line - [pad_y $cell(pclamp) top]}]
set right [expr {$pclamp_x + $x2}]

set cell(limiter) [device limiter top bottom]
lassign $geometry($cell(limiter),bbox) x1 - x2
set limiter_x [expr {$right + $gap - $x1}]
place limiter $cell(limiter) $limiter_x [expr {$pad_line - [pad_y $cell(limiter) top]}]

# The limiter's guard ring stays 1.2 um inside the right edge, so that the thick-oxide
# area around it keeps the 0.7 um of hvi.5 from the n-well of the tgate abutted there.
lassign [bbox limiter] - - limiter_right
if {$limiter_right - 0.18 > $width - 1.2} {
    error "the limiter's ring reaches [expr {$limiter_right - 0.18}] um, too near the right edge"
}
foreach instance {nclamp pclamp limiter} {
    lassign [bbox $instance] - bottom - top
    if {$bottom < 0.69 || $top > $leaf_row(height) - 1.0} {
        error "$instance spans $bottom to $top um, outside the space between the rails"
    }
}

# Pads of vddh over the pfet clamp and of vlim over the right of the limiter, at
# x = 19.77 and 28.02 um. The macro can drop its vss and vdd strap vias on the rails
# at x = 4.0 and 8.0 um, over the resistor, so all four lie 3 um or more apart.
set pad_x(vddh) $pclamp_x
lassign [strip limiter end] x
set pad_x(vlim) [expr {$x - 1.6}]
foreach net {vddh vlim} {
    square metal2 $pad_x($net) $pad_line 0.8
}

# Rails

rails $width

# Tie the gates from the table

foreach gate $gates {
    tie {*}$gate
}

# Tie the nfet clamp's sources down to vss, and the limiter's ring

foreach index {0 2} {
    lassign [strip nclamp $index] x y1
    vwire $x 0 $y1 metal1 0.23
}
lassign [bbox limiter] x1 y1 x2
paint_rect metal1 [expr {$x1 + 0.6}] 0 [expr {$x2 - 0.6}] [expr {$y1 + 0.4}]

# Join the pfet clamp's sources, gate bar and ring, and drop them onto its vddh pad

lassign [lindex [pads pclamp top] 0] - bar_bottom
lassign [strip pclamp 0] x1
lassign [strip pclamp end] x2
lassign [bbox pclamp] - - - well_top
paint_rect metal1 [expr {$x1 - 0.115}] $bar_bottom [expr {$x2 + 0.115}] [expr {$well_top - 0.33}]
foreach index {0 2} {
    lassign [strip pclamp $index] x - y2
    vwire $x $y2 $bar_bottom metal1 0.23
}
foreach offset {-0.45 0.45} {
    via1 [expr {$pclamp_x + $offset}] [expr {$bar_bottom + 0.16}]
}

# Run pad in from the left edge, and mid from the resistor over both clamp drains
# and the limiter's outer and even strips

hwire $pin_y 0 $pad_x(pad) metal2 0.4
via1 $pad_x(pad) $pin_y
via1 $mid_x $pin_y
strip_via nclamp 1 $pin_y
strip_via pclamp 1 $pin_y
set count [strip_count limiter]
for {set index 0} {$index < $count} {incr index 2} {
    set last [strip_via limiter $index $pin_y]
}
hwire $pin_y $mid_x $last metal2 0.4

# Join inner across the limiter's odd strips, then step up to the pin height
# beyond the last strip and run out to the right edge

for {set index 1} {$index < $count} {incr index 2} {
    set x [strip_via limiter $index $inner_y]
    if {$index == 1} {set first $x}
}
set step_x [expr {$last + 0.6}]
hwire $inner_y $first $step_x metal2 0.4
vwire $step_x $inner_y $pin_y metal2 0.4
hwire $pin_y $step_x $width metal2 0.4

# Ports

port_label pad metal2 0.2 $pin_y
port_label inner metal2 [expr {$width - 0.2}] $pin_y
port_label vlim metal2 $pad_x(vlim) $pad_line
port_label vddh metal2 $pad_x(vddh) $pad_line
port_label vdd metal2 0.3 $vdd_y
port_label vss metal2 0.3 $vss_y

puts "prot33: [format %.2f $width] um by [format %.2f $leaf_row(height)] um"
puts "prot33: vddh pad at x = [format %.2f $pad_x(vddh)] um, vlim pad at x = [format %.2f $pad_x(vlim)] um"
save $cellname
gds write $cellname.gds
quit -noprompt
