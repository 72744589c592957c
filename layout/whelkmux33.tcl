# whelkmux33 macro layout

source [file join [file dirname [info script]] macro.tcl]

set cellname whelkmux33

# Floorplan (um)
array set plan {
    rows        8
    row_gap     1.0
    edge        0.6
    sel_pitch   0.8
    sel_clear   1.0
    trunk_clear 3.0
    strap       1.6
    strap_gap   2.4
    out_width   2.0
    bottom_band 3.2
    well_clear  2.5
    feed_pitch  1.2
    feed_width  0.6
}

# Row pair of vss and vdd straps, from prot33's left edge, over its series resistor
set rows_vss 4.0

drc off
foreach name {prot33 tgate limbias core} {
    read_leaf $name
}
load $cellname
box 0um 0um 0um 0um

lassign [leaf_size prot33] prot_width row_height
lassign [leaf_size limbias] limbias_width limbias_height
lassign [leaf_size core] core_width core_height

# Channel rows, sel tracks, the muxout trunk and the core beside them
set placement [channel_and_core prot33]
dict with placement {}

# Place limbias above the core, far enough for the 5 V n-wells' spacing
set limbias_x $core_x
set limbias_y [expr {$core_y + $core_height + $plan(well_clear)}]
place_leaf limbias limbias $limbias_x $limbias_y
set limbias_top [expr {$limbias_y + $limbias_height}]

# limbias takes its pins from the top edge. The feeds run above it on metal3 and drop
# onto the supply landings on metal4. vlim runs lowest, so that neither its trunk nor
# its drop meets another feed on metal3.
set feeds {vlim vss vddh vdd}
foreach net $feeds {
    lassign [port_at limbias $limbias_x $limbias_y $net] pin_x($net) pin_y($net) layer
    if {$layer ne "metal3" || $pin_y($net) < $limbias_top - 2.0} {
        error "limbias's $net pin is on $layer at y = [format %.2f $pin_y($net)] um, not on metal3 at its top edge"
    }
}
set index 0
foreach net $feeds {
    set feed_y($net) [expr {$limbias_top + 1.0 + $index * $plan(feed_pitch)}]
    incr index
}

# Size of the macro
set pitch [expr {$row_height + $plan(row_gap)}]
set rows_top [expr {$plan(edge) + ($plan(rows) - 1) * $pitch + $row_height}]
set feeds_top [expr {$feed_y([lindex $feeds end]) + $plan(feed_width) / 2}]
set width [expr {$core_x + $core_width + 0.5}]
set height [expr {max($rows_top, $feeds_top) + $plan(edge)}]
core_wires $core_x $core_y $width $trunk_x $trunk_stops $inn_x $ibias_x

# Run vdd and vss as in whelkmux, in a pair of straps over prot33 and a pair beside the core
channel_supplies prot33 $prot_x $tgate_right [expr {$prot_x + $rows_vss}] $strap_vss_x \
    $core_x $core_y $height

# Run the vddh strap over every row's vddh pad
lassign [port_at prot33 $prot_x $row_y(0) vddh] vddh_x
strap vddh $vddh_x $height
for {set row 0} {$row < $plan(rows)} {incr row} {
    lassign [port_at prot33 $prot_x $row_y($row) vddh] x y
    stack24 $x $y
}

# Run the vlim trunk over the limiter gates' pads, with a via on each
lassign [port_at prot33 $prot_x $row_y(0) vlim] vlim_x vlim_bottom
for {set row 0} {$row < $plan(rows)} {incr row} {
    lassign [port_at prot33 $prot_x $row_y($row) vlim] x y
    via2 $x $y
}
vwire $vlim_x $vlim_bottom [expr {$feed_y(vlim) + 0.2}] metal3 0.4

# Join the vlim trunk to limbias's vlim pin
hwire $feed_y(vlim) [expr {$vlim_x - 0.2}] [expr {$pin_x(vlim) + 0.2}] metal3 0.4
vwire $pin_x(vlim) $pin_y(vlim) [expr {$feed_y(vlim) + 0.2}] metal3 0.4

# Feed limbias's supply landings from the straps
array set source [list vss $strap_vss_x vdd $strap_vdd_x vddh $vddh_x]
foreach net {vss vddh vdd} {
    set y $feed_y($net)
    set x $pin_x($net)
    via3 $source($net) $y
    hwire $y $source($net) $x metal3 $plan(feed_width)
    via3 $x $y
    clear_of_metal4 "the $net drop onto limbias" [expr {$x - 0.3}] $pin_y($net) [expr {$x + 0.3}] $y
    vwire $x $pin_y($net) $y metal4 0.6
    via3 $x $pin_y($net)
}

puts "whelkmux33: limbias at x = [format %.2f $limbias_x] um, y = [format %.2f $limbias_y] um"
puts "whelkmux33: [format %.2f $width] um by [format %.2f $height] um"
save $cellname
gds write $cellname.gds
lef write $cellname -hide
quit -noprompt
