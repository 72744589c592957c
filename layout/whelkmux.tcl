# whelkmux macro layout

source [file join [file dirname [info script]] macro.tcl]

set cellname whelkmux

# Floorplan (um)
array set plan {
    rows        8
    row_gap     1.0
    edge        0.6
    sel_pitch   0.8
    sel_clear   1.0
    trunk_clear 3.0
    strap       1.6
    strap_gap   1.2
    out_width   2.0
    bottom_band 3.2
}

drc off
foreach name {prot tgate core} {
    read_leaf $name
}
load $cellname
box 0um 0um 0um 0um

lassign [leaf_size prot] prot_width row_height
lassign [leaf_size core] core_width core_height

# Channel rows, sel tracks, the muxout trunk and the core beside them
set placement [channel_and_core prot]
dict with placement {}

set pitch [expr {$row_height + $plan(row_gap)}]
set width [expr {$core_x + $core_width + 0.5}]
set height [expr {max($plan(edge) + ($plan(rows) - 1) * $pitch + $row_height, $core_y + $core_height) + $plan(edge)}]
core_wires $core_x $core_y $width $trunk_x $trunk_stops $inn_x $ibias_x

# Supplies: metal4 straps in columns, one pair over the prot cells and one pair beside
# the core. Metal4 stays off the core itself, where Cc's top plate and the run from Rz
# are metal4, and metal5 is left to the chip's grid.
channel_supplies prot $prot_x $tgate_right [expr {$prot_x + $prot_width * 0.3}] $strap_vss_x \
    $core_x $core_y $height

puts "whelkmux: [format %.2f $width] um by [format %.2f $height] um"
save $cellname
gds write $cellname.gds
lef write $cellname -hide
quit -noprompt
