# whelkmux33 limiter bias layout

# Device model, total W and L (um) and fingers, as in the schematic
array set size {
    M1  {pfet_g5v0d10v5 2.5  4    5}
    M2  {pfet_g5v0d10v5 2.5  4    5}
    M3  {pfet_g5v0d10v5 2    0.5  1}
    M4  {pfet_g5v0d10v5 5    4    10}
    M5  {nfet_g5v0d10v5 5    4    5}
    M6  {nfet_g5v0d10v5 10   4    10}
    M7  {nfet_g5v0d10v5 0.42 15   1}
    M8  {nfet_g5v0d10v5 0.42 15   1}
    M10 {nfet_g5v0d10v5 0.42 20   1}
    M11 {pfet_g5v0d10v5 0.5  16   1}
    M12 {pfet_g5v0d10v5 1    4    2}
    M13 {pfet_g5v0d10v5 0.5  3    1}
    M14 {pfet_g5v0d10v5 20   0.5  1}
    M15 {nfet_g5v0d10v5 1    20   1}
    M16 {pfet_g5v0d10v5 1    4    2}
    M17 {pfet_g5v0d10v5 0.5  3    1}
    M18 {pfet_g5v0d10v5 20   0.5  1}
    M19 {pfet_g5v0d10v5 5    0.5  1}
    M20 {nfet_g5v0d10v5 1    20   1}
    M21 {pfet_g5v0d10v5 0.5  4    1}
    M22 {pfet_g5v0d10v5 30   0.5  1}
    M23 {pfet_g5v0d10v5 1    4    2}
    M24 {nfet_g5v0d10v5 40   0.5  8}
    M25 {nfet_g5v0d10v5 40   0.5  8}
    M26 {pfet_g5v0d10v5 5    4    10}
    M27 {nfet_g5v0d10v5 1    0.5  1}
    M28 {pfet_g5v0d10v5 0.42 20   1}
    M29 {pfet_g5v0d10v5 0.42 20   1}
    M30 {nfet_g5v0d10v5 1    1    1}
    M31 {pfet_g5v0d10v5 1    0.5  1}
    M32 {nfet_g5v0d10v5 1    0.5  1}
    M33 {nfet_g5v0d10v5 1    1    1}
}

# Fingers drawn where a wide finger is folded to the height of its row. LVS
# merges the parallel fingers back into the schematic's device.
array set drawn {M3 2 M14 4 M18 4 M22 6}

# MIM capacitor C1, W and L (um)
array set passive {
    C1 {7 7}
}

# Size reasons
#   M1, M2     mirror diode in two halves, 0.5/4 um finger of every leg
#   M3         switch that cuts off M2 while start is high, 0.3 mV across it when on
#   M4         1:1 into M5
#   M5, M6     master diode in weak inversion, and twice its width
#   M7, M8     triode pair with their gates on vddh, about 100 nA
#   M10        start-up current from the pfet gates while start is high
#   M11        PNP leg, a quarter finger
#   M12, M16   stage legs, two fingers
#   M13, M17   dense followers, 0.5/3 um at 16 nA
#   M14, M18   sparse diodes, 20/0.5 um at 4 nA, about 900 times less dense
#   M15, M20   stage sinks, one finger of M5 at five times its length
#   M19        drop of one VSG before the follower M22
#   M21        vref leg, one finger
#   M22        follower that sinks the replica current at vref
#   M23        replica leg, two fingers
#   M24, M25   replica of the limiter at 20 nA and its copy that ends the start
#   M26        start-up charge of vlim, ten fingers
#   M27        switch of M26 onto vlim
#   M28, M29   weak pull-ups of hold from vddh, M29 only while held
#   M30        pulls hold down once vdd is up
#   M31, M32   inverter from hold to arm, a clean edge for C1
#   M33        holds vlim at vss while vdd is off
#   C1         about 100 fF, lifts start when arm rises

# Drain, gate, source and body of each device
array set terminal {
    M1  {pbias pbias vddh vddh}
    M2  {pbias pbias psw vddh}
    M3  {psw start vddh vddh}
    M4  {nbias pbias vddh vddh}
    M5  {nbias nbias vss vss}
    M6  {pbias nbias deg vss}
    M7  {deg vddh r1 vss}
    M8  {r1 vddh vss vss}
    M10 {pbias start nbias vss}
    M11 {n0 pbias vddh vddh}
    M12 {m1 pbias vddh vddh}
    M13 {vss n0 m1 m1}
    M14 {n1 n1 m1 m1}
    M15 {n1 nbias vss vss}
    M16 {m2 pbias vddh vddh}
    M17 {vss n1 m2 m2}
    M18 {n2 n2 m2 m2}
    M19 {y y n2 n2}
    M20 {y nbias vss vss}
    M21 {vref pbias vddh vddh}
    M22 {vss y vref vref}
    M23 {vlim pbias vddh vddh}
    M24 {vlim vlim vref vss}
    M25 {start vlim vref vss}
    M26 {boost pbias vddh vddh}
    M27 {boost start vlim vss}
    M28 {hold vdd vddh vddh}
    M29 {hold arm vddh vddh}
    M30 {hold vdd vss vss}
    M31 {arm hold vddh vddh}
    M32 {arm hold vss vss}
    M33 {vlim hold vss vss}
}

# Rows from the top. N rows have their gates up and their strips down, F rows the
# reverse, so that each channel between two rows takes the strips or the gates of
# both. The gates on start (M3, M10, M27) share the last of these rows, next to M25
# and C1, because wiring on start divides the kick that C1 gives it.
set rows {
    {F M26 M21}
    {N M4 M31}
    {F M1 M2}
    {N M28 M29}
    {F M11 M12 M16 M23}
    {N M6 M30 M32 M33}
    {F M7 M8 M13 M17}
    {N M15 M20}
    {F M5 M10 M27 M3}
}

# The bottom row holds the 5 um fingers, joined by metal2 lines across their strips
set tall_row {M22 M19 M18 M14 M24 M25 Q1}

# Supplies land on metal3 pads at the top edge for the macro's metal4 straps, and
# vlim leaves there on metal3 for the limiters
set landings {vddh vss vdd}
set edge_pins {vddh vss vdd vlim}

set cellname limbias
source [file join [file dirname [info script]] lib.tcl]

set pitch 0.6
set landing_side 1.6
set top_strip 2.0
set line_count 8
set kit_pnp sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

# The generator names a cell after a hash of its parameter values alone, and two
# devices here (5/0.5 in one finger and 2/0.5 in two) got one name, the second
# drawn over the first. A clash is moved off by writing the width with one more digit.
proc generate {model args} {
    global made
    set base sky130_fd_pr__$model
    set clear 0
    for {set digits 3} {$digits < 7} {incr digits} {
        set parameters [magic::gencell_defaults $base sky130 [dict create {*}$args]]
        set name ${base}_[magic::get_gencell_hash $parameters]
        if {![info exists made($name)] || $made($name) eq $parameters} {
            set clear 1
            break
        }
        dict set args w [format %.${digits}f [dict get $args w]]
    }
    if {!$clear} {
        error "no clash-free cell name for $model $args"
    }
    set made($name) $parameters
    set made_name [make_cell $model {*}$args]
    if {$made_name ne $name} {
        error "the generator named $model $args $made_name, not $name"
    }
    note_device $name
    return $name
}

# Bounding box of a list of rectangles
proc extent {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $box a b c d
        set box [list [expr {min($a, [lindex $r 0])}] [expr {min($b, [lindex $r 1])}] \
            [expr {max($c, [lindex $r 2])}] [expr {max($d, [lindex $r 3])}]]
    }
    return $box
}

# Note a 5 V device's strips, channel span and tap ring
proc note_device {name} {
    global geometry
    set y1 1e9
    set y2 -1e9
    foreach strip $geometry($name,strips) {
        lassign $strip - a b
        set y1 [expr {min($y1, $a)}]
        set y2 [expr {max($y2, $b)}]
    }
    set geometry($name,diff) [list $y1 $y2]
    set rects [read_rects $name]
    set ring {}
    foreach layer {mvnsubdiff mvnsubdiffcont mvpsubdiff mvpsubdiffcont} {
        if {[dict exists $rects $layer]} {
            lappend ring {*}[dict get $rects $layer]
        }
    }
    set geometry($name,ring) [extent $ring]
}

# Make a device from the size table, in its own guard ring with no metal1 on the
# ring, its gate pads on one side
proc device {key side} {
    global size drawn
    lassign $size($key) model width length count
    if {[info exists drawn($key)]} {
        set count $drawn($key)
    }
    set top [expr {$side eq "top"}]
    return [generate $model w [expr {double($width) / $count}] l $length nf $count guard 1 \
        topc $top botc [expr {!$top}]]
}

# The replica and its copy are units of prot33's limiter, from the same generator
# call, with gate pads on top and metal1 on the ring's bottom side
proc limiter_unit {key} {
    global size
    lassign $size($key) model width length count
    return [generate $model w [expr {double($width) / $count}] l $length nf $count guard 1 \
        topc 1 botc 0 viagb 100 viagt 0]
}

# Well class of a device, p:BODY for a pfet, n for an nfet and q for the PNP
proc well_of {key} {
    global size terminal
    if {$key eq "Q1"} {
        return q
    }
    if {[string match pfet* [lindex $size($key) 0]]} {
        return p:[lindex $terminal($key) 3]
    }
    return n
}

# Space between two devices' bounding boxes, which hold the n-well. High-voltage
# n-wells keep 2.0 um from any other n-well (hvnwell.8), the PNP's base included.
proc spacing {a b} {
    set wa [well_of $a]
    set wb [well_of $b]
    if {$wa eq $wb} {
        return 0
    }
    if {$wa eq "q" || $wb eq "q"} {
        return [expr {[string match p:* $wa$wb] ? 1.5 : 1.0}]
    }
    if {[string match p:* $wa] && [string match p:* $wb]} {
        return 2.0
    }
    return 0.6
}

# Record a pin, a point on a device's metal1 that a stub joins to a track
proc add_pin {level half net x end kind key {index 0}} {
    global pins
    lappend pins [dict create level $level half $half net $net x $x end $end kind $kind \
        key $key index $index]
}

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# Rank of a channel half from the top, to compare the vertical reach of buses
proc rank {level half} {
    if {$level eq "landing"} {
        return 0
    }
    if {$level eq "T"} {
        return 100
    }
    return [expr {10 * $level + [dict get {up 1 mid 2 low 3} $half]}]
}

# Shapes drawn for a net, by layer, for the closing check of shorts
proc note_shape {layer net x1 y1 x2 y2} {
    global shapes
    lappend shapes($layer) [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc stub {net x y1 y2 {width 0.23}} {
    set half [expr {$width / 2}]
    vwire $x $y1 $y2 metal1 $width
    note_shape metal1 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc drop {net x y} {
    via1 $x $y
    note_shape metal1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    note_shape metal2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {net y x1 x2} {
    hwire $y $x1 $x2 metal2 0.4
    note_shape metal2 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc lift {net x y} {
    via2 $x $y
    note_shape metal2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    note_shape metal3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Tie a tap ring's local interconnect to metal1 with a contact and pad
proc ring_contact {net x y} {
    square viali $x $y 0.17
    square metal1 $x $y 0.32
    note_shape metal1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

drc off
load $cellname
box 0um 0um 0um 0um

# Make the device cells

puts "limbias: making the device cells"
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set keys [lassign [lindex $rows $row] side]
    foreach key $keys {
        set cell($key) [device $key [expr {$side eq "N" ? "top" : "bottom"}]]
        set row_of($key) $row
        set side_of($key) $side
    }
}
foreach key $tall_row {
    if {$key eq "Q1"} {
        set cell($key) $kit_pnp
        set geometry($kit_pnp,bbox) {0 0 6.7 6.7}
    } elseif {$key in {M24 M25}} {
        set cell($key) [limiter_unit $key]
    } else {
        set cell($key) [device $key top]
    }
    set row_of($key) $row_count
    set side_of($key) T
}
lassign $passive(C1) cap_width cap_length
set cap_cell [make_cell cap_mim_m3_1 w $cap_width l $cap_length]

# Place the rows side by side from the left edge

# Note each device's frame x, and its y offset from its row's baseline, which is
# the strips' edge toward the strip channel
set width 0
foreach row_keys [concat [lmap r $rows {lrange $r 1 end}] [list $tall_row]] {
    set x 0
    set previous ""
    foreach key $row_keys {
        lassign $geometry($cell($key),bbox) bx1 by1 bx2 by2
        if {$previous ne ""} {
            set x [expr {$x + [spacing $previous $key]}]
        }
        set frame_x($key) [expr {$x - $bx1}]
        set x [expr {$frame_x($key) + $bx2}]
        set previous $key
    }
    set width [expr {max($width, $x)}]
}
foreach key [array names cell] {
    if {$key eq "Q1"} {
        # the PNP's emitter spans the middle lines
        set offset($key) -0.6
        set relative_box($key) {-0.6 6.1}
        continue
    }
    lassign $geometry($cell($key),diff) dy1 dy2
    set offset($key) [expr {$side_of($key) eq "F" ? -$dy2 : -$dy1}]
    lassign $geometry($cell($key),bbox) - by1 - by2
    set relative_box($key) [list [expr {$by1 + $offset($key)}] [expr {$by2 + $offset($key)}]]
}
puts "limbias: rows placed, [format %.2f $width] um wide"

# Note the pins of the rows

# Channel c lies above row c. A row's gates or strips face channel c from below
# (half low) or channel c + 1 from above (half up).
set pins {}
for {set row 0} {$row < $row_count} {incr row} {
    set keys [lassign [lindex $rows $row] side]
    foreach key $keys {
        set name $cell($key)
        set x0 $frame_x($key)
        set off $offset($key)
        lassign $terminal($key) drain gate source body
        if {$side eq "N"} {
            set gate_face [list $row low]
            set strip_face [list [expr {$row + 1}] up]
            set pads $geometry($name,top)
            set gate_end [expr {[lindex $pads 0 3] + $off}]
        } else {
            set gate_face [list [expr {$row + 1}] up]
            set strip_face [list $row low]
            set pads $geometry($name,bottom)
            set gate_end [expr {[lindex $pads 0 1] + $off}]
        }
        set bar_x1 [expr {[lindex $pads 0 0] + $x0}]
        set bar_x2 [expr {[lindex $pads end 2] + $x0}]
        set bar($key) [list $bar_x1 $bar_x2]
        add_pin {*}$gate_face $gate [expr {($bar_x1 + $bar_x2) / 2}] $gate_end gate $key
        set index 0
        foreach strip $geometry($name,strips) {
            lassign $strip xc y1 y2
            set end [expr {($side eq "N" ? $y1 : $y2) + $off}]
            set net [expr {$index % 2 ? $drain : $source}]
            add_pin {*}$strip_face $net [expr {$xc + $x0}] $end strip $key $index
            incr index
        }

        # a ring on another net than the source gets its own pin at its corner
        if {$body ne $source} {
            lassign $geometry($name,ring) rx1 ry1 rx2 ry2
            set end [expr {($side eq "N" ? $ry1 + 0.145 : $ry2 - 0.145) + $off}]
            add_pin {*}$strip_face $body [expr {$rx1 + 0.145 + $x0}] $end tie $key
        }
    }
}

# Note the pins of the tall row, each with the lines across its strips that it can reach
set line_pins {}
proc add_line_pin {net x low high kind key {index 0}} {
    global line_pins
    lappend line_pins [dict create net $net x $x low $low high $high kind $kind key $key index $index]
}
foreach key $tall_row {
    set x0 $frame_x($key)
    if {$key eq "Q1"} {
        add_line_pin n0 [expr {$x0 + 3.35}] 2 6 emitter Q1
        add_line_pin vss [expr {$x0 + 0.3775}] 0 [expr {$line_count - 1}] tie Q1
        continue
    }
    lassign $terminal($key) drain gate source body
    set index 0
    foreach strip $geometry($cell($key),strips) {
        add_line_pin [expr {$index % 2 ? $drain : $source}] [expr {[lindex $strip 0] + $x0}] \
            0 [expr {$line_count - 1}] strip $key $index
        incr index
    }
    if {$body ne $source} {
        add_line_pin $body [expr {[lindex $geometry($cell($key),ring) 0] + 0.145 + $x0}] \
            0 [expr {$line_count - 1}] tie $key
    }
}

# Choose each channel's middle track, shared by a net that both rows reach

foreach pin $pins {
    lappend channel_nets([dict get $pin level],[dict get $pin half]) [dict get $pin net]
}
for {set channel 0} {$channel < $row_count + 1} {incr channel} {
    set middle($channel) ""
    if {![info exists channel_nets($channel,up)] || ![info exists channel_nets($channel,low)]} continue
    set best 0
    foreach net [lsort -unique $channel_nets($channel,up)] {
        if {$net ni $channel_nets($channel,low)} continue
        set xs {}
        foreach pin $pins {
            if {[dict get $pin level] == $channel && [dict get $pin net] eq $net} {
                lappend xs [dict get $pin x]
            }
        }
        set extent [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        if {$extent >= $best} {
            set best $extent
            set middle($channel) $net
        }
    }
}
set moved {}
foreach pin $pins {
    if {[dict get $pin net] eq $middle([dict get $pin level])} {
        dict set pin half mid
    }
    lappend moved $pin
}
set pins $moved

# Find the nets that span more than one track and give each a metal3 bus

foreach pin $pins {
    set net [dict get $pin net]
    dict set segments($net) [dict get $pin level],[dict get $pin half] \
        [rank [dict get $pin level] [dict get $pin half]]
    lappend xs_of($net) [dict get $pin x]
}
foreach pin $line_pins {
    set net [dict get $pin net]
    dict set segments($net) T [rank T -]
    lappend xs_of($net) [dict get $pin x]
}
foreach net $edge_pins {
    dict set segments($net) landing 0
}
dict set segments(arm) cap 95
dict set segments(start) cap 100

# C1 sits at the bottom right, over the PNP. Metal3 that is not its bottom plate
# keeps 1.34 um from the capacitor layer (capm.11), so the bottom plate is reached
# from above through the cap cell's own metal4 strap on its right side.
set cap_rects [read_rects $cap_cell]
lassign [extent [dict get $cap_rects metal3]] cbx1 cby1 cbx2 cby2
lassign [extent [dict get $cap_rects mimcap]] mx1 my1 mx2 my2
lassign [extent [dict get $cap_rects via3]] vx1 vy1 vx2 vy2
set cap_x [expr {$width - 0.2 - $cbx2}]
set capm_left [expr {$cap_x + $mx1}]
set strap_x [expr {$cap_x + ($vx1 + $vx2) / 2}]
set keep_out [expr {1.34 + 0.3}]

proc bus_clear {net x low high} {
    global bus width capm_left strap_x keep_out landings edge_pins
    if {$x < 1.0 || $x > $width - 1.0} {
        return 0
    }
    if {$net eq "arm"} {
        if {$x < $capm_left || $x > $strap_x} {
            return 0
        }
    } elseif {$high >= 90 && $x > $capm_left - $keep_out} {
        return 0
    }

    # a landing's strap runs the cell's height, clear of C1's metal4 from start's bus
    if {$net in $landings && $x > [lindex $bus(start) 0] - 2.0} {
        return 0
    }
    foreach other [array names bus] {
        lassign $bus($other) ox olow ohigh
        if {$low > $ohigh || $high < $olow} continue
        set need 1.0
        if {$net in $edge_pins && $other in $edge_pins} {
            set need 2.6
        }
        if {abs($x - $ox) < $need} {
            return 0
        }
    }
    return 1
}

set bus_nets {}
foreach net [array names segments] {
    if {[dict size $segments($net)] > 1} {
        set ranks [dict values $segments($net)]
        set low_rank($net) [tcl::mathfunc::min {*}$ranks]
        set high_rank($net) [tcl::mathfunc::max {*}$ranks]
        lappend bus_nets [list $net [expr {$high_rank($net) - $low_rank($net)}]]
    }
}

# C1's plates first, then the edge pins, then the longest buses
set order {start arm}
foreach net $edge_pins {
    lappend order $net
}
foreach item [lsort -real -decreasing -index 1 $bus_nets] {
    set net [lindex $item 0]
    if {$net ni $order} {
        lappend order $net
    }
}
foreach net $order {
    if {![info exists low_rank($net)]} continue
    if {$net eq "arm"} {
        set goal [expr {$strap_x - 1.0}]
    } elseif {$net eq "start"} {
        set goal [expr {$capm_left - $keep_out}]
    } else {
        set goal [median $xs_of($net)]
    }
    set goal [expr {round($goal * 2) / 2.0}]
    set found 0
    for {set step 0} {$step < 4 * $width} {incr step} {
        set x [expr {$goal + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {[bus_clear $net $x $low_rank($net) $high_rank($net)]} {
            set bus($net) [list $x $low_rank($net) $high_rank($net)]
            set found 1
            break
        }
    }
    if {!$found} {
        error "no room for the bus of $net"
    }
}
puts "limbias: [array size bus] buses"

# Take each gate stub along its bar to its bus
set moved {}
foreach pin $pins {
    if {[dict get $pin kind] eq "gate" && [info exists bus([dict get $pin net])]} {
        lassign $bar([dict get $pin key]) x1 x2
        set x [lindex $bus([dict get $pin net]) 0]
        dict set pin x [expr {min(max($x, $x1 + 0.2), $x2 - 0.2)}]
    }
    lappend moved $pin
}
set pins $moved

# Assign tracks in each channel half, leftmost span first

proc assign {items} {
    set ends {}
    set result {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x1 x2
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.3 > $x1} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        lappend result $net $slot
    }
    return [list [llength $ends] $result]
}

proc span_of {net xs} {
    global bus
    if {[info exists bus($net)]} {
        lappend xs [lindex $bus($net) 0]
    }
    return [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {up mid low} {
        array unset half_xs
        foreach pin $pins {
            if {[dict get $pin level] == $channel && [dict get $pin half] eq $half} {
                lappend half_xs([dict get $pin net]) [dict get $pin x]
            }
        }
        set items {}
        foreach net [array names half_xs] {
            lappend items [span_of $net $half_xs($net)]
            set span($channel,$half,$net) [lrange [lindex $items end] 1 2]
        }
        lassign [assign $items] count($channel,$half) slots
        foreach {net slot} $slots {
            set slot_of($channel,$half,$net) $slot
        }
    }
}

# Put each net of the tall row on the lowest line that all its pins allow
foreach pin $line_pins {
    set net [dict get $pin net]
    lappend line_xs($net) [dict get $pin x]
    if {![info exists line_low($net)]} {
        set line_low($net) 0
        set line_high($net) [expr {$line_count - 1}]
    }
    set line_low($net) [expr {max($line_low($net), [dict get $pin low])}]
    set line_high($net) [expr {min($line_high($net), [dict get $pin high])}]
}
set items {}
foreach net [array names line_xs] {
    lappend items [span_of $net $line_xs($net)]
}
set line_ends [lrepeat $line_count -1e9]
foreach item [lsort -real -index 1 $items] {
    lassign $item net x1 x2
    set slot $line_low($net)
    while {$slot <= $line_high($net) && [lindex $line_ends $slot] + 0.3 > $x1} {
        incr slot
    }
    if {$slot > $line_high($net)} {
        error "no free line for $net in the tall row"
    }
    lset line_ends $slot $x2
    set line_of($net) $slot
    set line_span($net) [list $x1 $x2]
}

# Stack the channels and rows from the top edge

# Track y for each channel half, upper half nearest the row above and lower half
# nearest the row below. Until the devices are placed, y runs down from the top
# edge at 0.
proc channel_tracks {channel top} {
    global count pitch track_y
    set y $top
    foreach half {up mid low} {
        set n $count($channel,$half)
        for {set slot 0} {$slot < $n} {incr slot} {
            set index [expr {$half eq "low" ? $n - 1 - $slot : $slot}]
            set track_y($channel,$half,$index) [expr {$y - $slot * $pitch}]
        }
        set y [expr {$y - $n * $pitch}]
    }
    if {$y == $top} {
        return $top
    }
    return [expr {$y + $pitch}]
}

set placed_keys {}
proc place_row {row keys base} {
    global row_base placed_keys
    set row_base($row) $base
    foreach key $keys {
        lappend placed_keys $key
    }
}

# Lowest base that keeps a row clear of the top edge and of every row above it
proc clearance {keys} {
    global placed_keys relative_box frame_x geometry cell row_base row_of
    set limit 1e9
    foreach key $keys {
        set limit [expr {min($limit, -[lindex $relative_box($key) 1])}]
        lassign $geometry($cell($key),bbox) bx1 - bx2
        set x1 [expr {$frame_x($key) + $bx1}]
        set x2 [expr {$frame_x($key) + $bx2}]
        foreach other $placed_keys {
            lassign $geometry($cell($other),bbox) ox1 - ox2
            set ox1 [expr {$frame_x($other) + $ox1}]
            set ox2 [expr {$frame_x($other) + $ox2}]
            set gap [spacing $key $other]
            if {$ox1 >= $x2 + $gap || $x1 >= $ox2 + $gap} continue
            set other_bottom [expr {$row_base($row_of($other)) + [lindex $relative_box($other) 0]}]
            set limit [expr {min($limit, $other_bottom - $gap - [lindex $relative_box($key) 1])}]
        }
    }
    return $limit
}

# The first channel starts under the landings, and each later channel's upper half
# just below the pins of the row above
set top [expr {-$top_strip - 0.3}]
for {set row 0} {$row <= $row_count} {incr row} {
    if {$row > 0} {
        set top 1e9
        foreach pin $pins {
            set key [dict get $pin key]
            if {[dict get $pin level] == $row && [dict get $pin kind] ne "tie" && $row_of($key) == $row - 1} {
                set top [expr {min($top, $row_base($row_of($key)) + [dict get $pin end] - 0.16)}]
            }
        }
        set channel_top($row) $top
    } else {
        set channel_top(0) $top
    }
    set bottom [channel_tracks $row $top]

    # end the row's facing pins above the channel's lowest track, and the tall
    # row's gate bars 0.14 um further down
    if {$row < $row_count} {
        set keys [lrange [lindex $rows $row] 1 end]
        set reach -1e9
        foreach pin $pins {
            set key [dict get $pin key]
            if {[dict get $pin level] == $row && [dict get $pin kind] ne "tie" && $row_of($key) == $row} {
                set reach [expr {max($reach, [dict get $pin end])}]
            }
        }
    } else {
        set keys $tall_row
        set reach -1e9
        foreach key $keys {
            if {$key eq "Q1"} continue
            set reach [expr {max($reach, [lindex $geometry($cell($key),top) 0 3] + $offset($key) + 0.14)}]
        }
    }
    set base [expr {min($bottom - 0.16 - $reach, [clearance $keys])}]
    place_row $row $keys $base
}

# Put the tall row's lines above its strips' lower edge
set tall_base $row_base($row_count)
for {set slot 0} {$slot < $line_count} {incr slot} {
    set line_y($slot) [expr {$tall_base + 0.35 + $slot * $pitch}]
}

# Set the bottom edge under the tall row
set floor 1e9
foreach key $tall_row {
    set floor [expr {min($floor, $tall_base + [lindex $relative_box($key) 0])}]
}
set height [expr {-$floor}]
puts "limbias: rows stacked, [format %.2f $height] um high"

# From here every y is in the cell's frame, with the bottom edge at 0
proc up {y} {
    global height
    return [expr {$y + $height}]
}

# Place the devices

foreach key [array names cell] {
    set y [up [expr {$row_base($row_of($key)) + $offset($key)}]]
    place $key $cell($key) $frame_x($key) $y
    lassign $geometry($cell($key),bbox) bx1 - bx2
    lassign $relative_box($key) by1 by2
    set outline($key) [list [expr {$frame_x($key) + $bx1}] [up [expr {$row_base($row_of($key)) + $by1}]] \
        [expr {$frame_x($key) + $bx2}] [up [expr {$row_base($row_of($key)) + $by2}]]]
}

# Merge n-wells on one net that lie less than 2.0 um apart, since two separate
# high-voltage wells need that much between them
set keys [array names cell]
foreach a $keys {
    if {![string match p:* [well_of $a]]} continue
    lassign $outline($a) ax1 ay1 ax2 ay2
    foreach b $keys {
        if {$b eq $a || [well_of $b] ne [well_of $a]} continue
        lassign $outline($b) bx1 by1 bx2 by2
        if {$ax1 < $bx2 && $bx1 < $ax2 && $by2 < $ay1 && $ay1 - $by2 < 2.0} {
            paint_rect nwell [expr {max($ax1, $bx1)}] $by2 [expr {min($ax2, $bx2)}] $ay1
        }
        if {$ay1 < $by2 && $by1 < $ay2 && $bx2 < $ax1 && $ax1 - $bx2 < 2.0} {
            paint_rect nwell $bx2 [expr {max($ay1, $by1)}] $ax1 [expr {min($ay2, $by2)}]
        }
    }
}

# Track and bus positions in the cell's frame
proc pin_track {pin} {
    global track_y slot_of
    set place [dict get $pin level],[dict get $pin half]
    return [up $track_y($place,$slot_of($place,[dict get $pin net]))]
}
proc pin_end {pin} {
    global row_base row_of
    return [up [expr {$row_base($row_of([dict get $pin key])) + [dict get $pin end]}]]
}

# Join each gate's pads, and run every pin to its track

foreach pin $pins {
    set net [dict get $pin net]
    set key [dict get $pin key]
    set x [dict get $pin x]
    set y [pin_track $pin]
    set end [pin_end $pin]
    switch [dict get $pin kind] {
        gate {
            lassign [gate_bar $key [expr {$side_of($key) eq "N" ? "top" : "bottom"}]] x1 y1 x2 y2
            note_shape metal1 $net $x1 $y1 $x2 $y2
            stub $net $x $end $y 0.32
        }
        strip {
            lassign [strip $key [dict get $pin index]] - y1 y2
            note_shape metal1 $net [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
            stub $net $x $end $y
        }
        tie {
            ring_contact $net $x $end
            stub $net $x $end $y 0.32
        }
    }
    drop $net $x $y
}

# Tie each remaining ring to its device's source strip, across the gap inside the
# ring. The strap runs at the strip's far end from its via, or on the tall row's
# source line, since a strap beside a via pad leaves a notch under 0.14 um.
foreach key [array names cell] {
    if {$key eq "Q1" || $key in {M24 M25}} continue
    lassign $terminal($key) - - source body
    if {$body ne $source} continue
    lassign $placed($key) name x0 y0
    lassign $geometry($name,ring) rx1
    lassign [strip $key 0] sx sy1 sy2
    set x [expr {$x0 + $rx1 + 0.145}]
    switch $side_of($key) {
        N {set y [expr {$sy2 - 0.115}]}
        F {set y [expr {$sy1 + 0.115}]}
        T {set y [up $line_y($line_of($source))]}
    }
    ring_contact $body $x $y
    paint_rect metal1 $x [expr {$y - 0.115}] [expr {$sx + 0.115}] [expr {$y + 0.115}]
    note_shape metal1 $body $x [expr {$y - 0.115}] [expr {$sx + 0.115}] [expr {$y + 0.115}]
}

# Draw the tracks of every channel half

for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {up mid low} {
        foreach name [array names span "$channel,$half,*"] {
            set net [lindex [split $name ,] 2]
            lassign $span($name) x1 x2
            track $net [up $track_y($channel,$half,$slot_of($channel,$half,$net))] $x1 $x2
        }
    }
}

# Drop the tall row's strips, ties and the PNP's emitter onto their lines

foreach pin $line_pins {
    set net [dict get $pin net]
    set key [dict get $pin key]
    set x [dict get $pin x]
    set y [up $line_y($line_of($net))]
    switch [dict get $pin kind] {
        strip {
            lassign [strip $key [dict get $pin index]] - y1 y2
            note_shape metal1 $net [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        }
        tie {
            ring_contact $net $x $y
            if {$key eq "Q1"} {
                # join the base ring to the collector ring on local interconnect
                lassign $placed(Q1) - qx
                paint_rect locali [expr {$qx + 0.13}] [expr {$y - 0.15}] [expr {$qx + 1.305}] [expr {$y + 0.15}]
            }
        }
        emitter {
            lassign $placed(Q1) - qx qy
            note_shape metal1 $net [expr {$qx + 1.825}] [expr {$qy + 1.825}] \
                [expr {$qx + 4.875}] [expr {$qy + 4.875}]
        }
    }
    drop $net $x $y
}
foreach net [array names line_span] {
    lassign $line_span($net) x1 x2
    track $net [up $line_y($line_of($net))] $x1 $x2
}

# Join the tall row's gates, and its diodes to their drains

foreach key {M22 M19 M18 M14 M24 M25} {
    set gate_box($key) [gate_bar $key top]
}
proc diode {key} {
    global gate_box
    lassign $gate_box($key) x1 y1 x2 y2
    lassign [strip $key 1] sx sy1 sy2
    paint_rect metal1 [expr {$sx - 0.115}] [expr {$sy2 - 0.05}] [expr {$sx + 0.115}] $y2
    paint_rect metal1 [expr {min($x1, $sx - 0.115)}] $y1 [expr {max($x2, $sx + 0.115)}] $y2
}
foreach key {M19 M18 M14 M24} {
    diode $key
}
foreach {left right} {M22 M19 M24 M25} {
    lassign $gate_box($left) - y1 x1
    lassign $gate_box($right) x2 - - y2
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# Place C1 at the bottom right, over the PNP

set cap_y [expr {0.2 - $cby1}]
place C1 $cap_cell $cap_x $cap_y
set plate [lindex $geometry($cap_cell,mimcapcontact) 0]
lassign $plate px1 py1 px2 py2
set plate_box [list [expr {$cap_x + $px1}] [expr {$cap_y + $py1}] [expr {$cap_x + $px2}] [expr {$cap_y + $py2}]]

# Run each bus from its top track to its bottom track

foreach net [array names bus] {
    set x [lindex $bus($net) 0]
    set ys {}
    foreach key [dict keys $segments($net)] {
        if {$key eq "landing" || $key eq "cap"} continue
        if {$key eq "T"} {
            set y [up $line_y($line_of($net))]
        } else {
            lassign [split $key ,] channel half
            set y [up $track_y($channel,$half,$slot_of($channel,$half,$net))]
        }
        lift $net $x $y
        lappend ys $y
    }
    if {[dict exists $segments($net) landing]} {
        lappend ys [expr {$height - 0.3}]
    }
    if {$net eq "arm"} {
        set arm_via [expr {$cap_y + $my2 + $keep_out}]
        lappend ys $arm_via
    }
    if {$net eq "start"} {
        set start_via [expr {[up $line_y($line_of(start))] + 0.7}]
        lappend ys $start_via
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire $x $y1 $y2 metal3 0.5
    note_shape metal3 $net [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}
note_shape metal3 arm [expr {$cap_x + $cbx1}] [expr {$cap_y + $cby1}] \
    [expr {$cap_x + $cbx2}] [expr {$cap_y + $cby2}]

# Take start up to metal4 and across onto C1's top plate

lassign $bus(start) start_x
lassign $plate_box px1 py1 px2 py2
if {$start_via < $py1 + 0.5 || $start_via > $py2 - 0.5} {
    error "start's via at [format %.2f $start_via] um misses C1's top plate,\
        [format %.2f $py1] to [format %.2f $py2] um"
}
via3 $start_x $start_via
hwire $start_via $start_x [expr {($px1 + $px2) / 2}] metal4 1.0

# Take arm down from above C1 onto the metal4 strap of its bottom plate

lassign $bus(arm) arm_x
via3 $arm_x $arm_via
hwire $arm_via $arm_x $strap_x metal4 0.6
vwire $strap_x [expr {$cap_y + $vy2 - 0.5}] $arm_via metal4 [expr {$vx2 - $vx1}]

# Note C1's top plate, and all its metal4 with the routes of start and arm, which
# the macro's straps avoid
set top_plate [list [expr {$cap_x + $mx1}] [expr {$cap_y + $my1}] [expr {$cap_x + $mx2}] [expr {$cap_y + $my2}]]
lassign [extent [dict get $cap_rects metal4]] ax1 ay1 ax2 ay2
set cap_metal4 [list [expr {$start_x - 0.2}] [expr {min($cap_y + $ay1, $start_via - 0.5)}] \
    [expr {max($cap_x + $ax2, $strap_x + 0.3)}] [expr {$arm_via + 0.3}]]

# Land the supplies and vlim at the top edge

foreach net $edge_pins {
    set x [lindex $bus($net) 0]
    if {$net in $landings} {
        square metal3 $x [expr {$height - $landing_side / 2}] $landing_side
        note_shape metal3 $net [expr {$x - $landing_side / 2}] [expr {$height - $landing_side}] \
            [expr {$x + $landing_side / 2}] $height
        port_label $net metal3 $x [expr {$height - $landing_side / 2}]
    } else {
        paint_rect metal3 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
        port_label $net metal3 $x [expr {$height - 0.3}]
    }
    set side [expr {$net in $landings ? $landing_side : 0.6}]
    set pin_at($net) [list [expr {$x - $side / 2}] [expr {$height - $side}] [expr {$x + $side / 2}] $height]
}

# start keeps its name in the extraction, for a testbench's initial condition
lassign $line_span(start) x1 x2
set y [up $line_y($line_of(start))]
box [on_grid [expr {$x1 + 0.3}]]um [on_grid $y]um [on_grid [expr {$x1 + 0.3}]]um [on_grid $y]um
label start FreeSans 0.2um 0 0 0 center metal2

# Check that no two nets come closer than 0.14 um on the routing layers

proc distance {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set dx [expr {max(0, max($ax1 - $bx2, $bx1 - $ax2))}]
    set dy [expr {max(0, max($ay1 - $by2, $by1 - $ay2))}]
    return [expr {hypot($dx, $dy)}]
}
set shorts 0
foreach layer {metal1 metal2 metal3} {
    set list $shapes($layer)
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $list $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $list $j]
            if {[lindex $a 0] eq [lindex $b 0]} continue
            if {[distance $a $b] < 0.14} {
                puts "limbias: $layer of [lindex $a 0] at [lrange $a 1 end]\
                    meets [lindex $b 0] at [lrange $b 1 end]"
                incr shorts
            }
        }
    }
}
if {$shorts} {
    error "$shorts places where two nets meet"
}

# Report the size, the edge pins and C1's metal4

proc microns {box} {
    return [join [lmap v $box {format %.2f $v}] " "]
}
puts "limbias: [format %.2f $width] um by [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
foreach net $edge_pins {
    puts "limbias: $net pin on metal3 at [microns $pin_at($net)] um"
}
puts "limbias: C1's top plate at [microns $top_plate] um"
puts "limbias: C1's metal4 with the routes of start and arm within [microns $cap_metal4] um"

save $cellname
gds write $cellname.gds
quit -noprompt
