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
lassign [leaf_size tgate] tgate_width
lassign [leaf_size core] core_width core_height

# Channel rows, sel tracks and the muxout trunk clear of them
set prot_x [expr {$plan(edge) + 0.4}]
set tgate_x [channel_rows prot $prot_x $plan(edge)]
set last_sel [sel_tracks $tgate_x]
set tgate_right [expr {$tgate_x + $tgate_width}]
set trunk_x [expr {max($tgate_right, $last_sel) + $plan(trunk_clear)}]
set trunk_stops [muxout_stubs $tgate_x $trunk_x]

# Core beside the rows, with the supply straps, inn and ibias between them
set strap_vss_x [expr {$trunk_x + 1.0 + $plan(strap_gap) + $plan(strap) / 2}]
set strap_vdd_x [expr {$strap_vss_x + $plan(strap) + $plan(strap_gap)}]
set inn_x [expr {$strap_vdd_x + $plan(strap) / 2 + 1.0}]
set ibias_x [expr {$inn_x + 1.0}]
set core_x [expr {$ibias_x + 1.0}]
set core_y $plan(bottom_band)
place_leaf core core $core_x $core_y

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
