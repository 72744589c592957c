# Procedures shared by the macro scripts

source [file join [file dirname [info script]] lib.tcl]

# Read the port labels of a drawn cell's .mag, in um in its own frame
proc mag_ports {path} {
    set scale 0.01
    set ports [dict create]
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {
            set scale 0.005
        } elseif {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict lappend ports $name [list $layer [expr {($x1 + $x2) / 2.0 * $scale}] \
                [expr {($y1 + $y2) / 2.0 * $scale}]]
        }
    }
    close $handle
    return $ports
}

# Read one layer's rectangles of a saved cell and of the cells that it places, in um
# in the cell's own frame. A subcell is looked for beside the cell, then on its use path.
proc mag_layer {path layer} {
    global PDKPATH
    set scale 0.01
    set current ""
    set rects {}
    set children {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {
            set scale 0.005
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {[regexp {^use (\S+)\s+\S+\s*(\S*)} $line -> child where]} {
            set current ""
        } elseif {[regexp {^array } $line]} {
            close $handle
            error "$path places an array, which mag_layer does not read"
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d e f]} {
            lappend children [list $child $where $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle

    # add each subcell's rectangles, turned and moved by its transform
    set folder [file dirname $path]
    foreach use $children {
        lassign $use child where a b c d e f
        set candidates [list [file join $folder $child.mag]]
        if {$where ne ""} {
            set where [string map [list {$PDKPATH} $PDKPATH] $where]
            lappend candidates [file join $folder $where $child.mag]
        }
        set found ""
        foreach candidate $candidates {
            if {[file exists $candidate]} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {
            error "$path places $child, whose .mag is not in [join $candidates { or }]"
        }
        foreach rect [mag_layer $found $layer] {
            lassign $rect x1 y1 x2 y2
            set xa [expr {$a * $x1 + $b * $y1 + $c}]
            set ya [expr {$d * $x1 + $e * $y1 + $f}]
            set xb [expr {$a * $x2 + $b * $y2 + $c}]
            set yb [expr {$d * $x2 + $e * $y2 + $f}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
        }
    }
    return $rects
}

# Note a leaf's bounding box, ports and metal4, from its own run folder
proc read_leaf {name} {
    global leaf
    addpath ../$name
    load $name
    select top cell
    set leaf($name,bbox) [lmap value [box values] {expr {$value * 0.005}}]
    set leaf($name,ports) [mag_ports ../$name/$name.mag]
    set leaf($name,metal4) [mag_layer ../$name/$name.mag metal4]
}

# A leaf's port, placed with its bounding box's lower left at (x, y)
proc port_at {name x y port} {
    global leaf
    lassign $leaf($name,bbox) bx1 by1
    if {![dict exists $leaf($name,ports) $port]} {
        error "$name has no port $port"
    }
    lassign [lindex [dict get $leaf($name,ports) $port] 0] layer px py
    return [list [expr {$x + $px - $bx1}] [expr {$y + $py - $by1}] $layer]
}

proc leaf_size {name} {
    global leaf
    lassign $leaf($name,bbox) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place a leaf with its bounding box's lower left at (x, y), and note its metal4 in the
# macro's frame
proc place_leaf {instance name x y} {
    global leaf placed leaf_metal4
    lassign $leaf($name,bbox) bx1 by1
    place $instance $name [expr {$x - $bx1}] [expr {$y - $by1}]
    lassign $placed($instance) - ox oy
    foreach rect $leaf($name,metal4) {
        lassign $rect x1 y1 x2 y2
        lappend leaf_metal4 [list $instance [expr {$ox + $x1}] [expr {$oy + $y1}] \
            [expr {$ox + $x2}] [expr {$oy + $y2}]]
    }
}

# Stop if the macro's own metal4 from (x1, y1) to (x2, y2) would cross or crowd the
# metal4 of a placed leaf, such as a MIM capacitor's top plate
proc clear_of_metal4 {what x1 y1 x2 y2} {
    global leaf_metal4
    if {![info exists leaf_metal4]} {
        return
    }
    set space 0.3
    foreach rect $leaf_metal4 {
        lassign $rect instance a b c d
        if {$a < $x2 + $space && $c > $x1 - $space && $b < $y2 + $space && $d > $y1 - $space} {
            error "$what would cross the metal4 of $instance at [format {%.2f %.2f %.2f %.2f} $a $b $c $d] um"
        }
    }
}

# Via stack from metal2 up to metal4
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
}

# Place the channel rows from (x, y) up: the pin inK on the left edge, then the protection
# cell, then tgate abutted so that inner meets a and the rails join. Return tgate's x.
proc channel_rows {protection x y} {
    global plan row_y
    lassign [leaf_size $protection] width height
    lassign [leaf_size tgate] - tgate_height
    if {abs($tgate_height - $height) > 0.01} {
        error "$protection ($height um) and tgate ($tgate_height um) differ in height, so their rails don't meet"
    }
    set pitch [expr {$height + $plan(row_gap)}]
    set tgate_x [expr {$x + $width}]
    for {set row 0} {$row < $plan(rows)} {incr row} {
        set row_y($row) [expr {$y + $row * $pitch}]
        place_leaf prot$row $protection $x $row_y($row)
        place_leaf gate$row tgate $tgate_x $row_y($row)

        lassign [port_at $protection $x $row_y($row) pad] px py
        hwire $py 0 $px metal2 0.4
        port_label in$row metal2 0.2 $py
    }
    return $tgate_x
}

# sel wires: one metal3 track a row, rising from the bottom edge, the track of a higher
# row further right, so each jog onto its gate's pad crosses no track still rising.
# Return the x of the last track.
proc sel_tracks {tgate_x} {
    global plan row_y
    lassign [port_at tgate $tgate_x 0 sel] sel_pad_x
    set sel_x0 [expr {$sel_pad_x + $plan(sel_clear)}]
    for {set row 0} {$row < $plan(rows)} {incr row} {
        lassign [port_at tgate $tgate_x $row_y($row) sel] px py
        set x [expr {$sel_x0 + $row * $plan(sel_pitch)}]
        vwire $x 0 [expr {$py + 0.15}] metal3 0.3
        hwire $py $px [expr {$x + 0.15}] metal3 0.3
        via2 $px $py
        port_label sel$row metal3 $x 0.2
    }
    return $x
}

# Run a metal2 stub from each gate's b to the muxout trunk at trunk_x; return their heights
proc muxout_stubs {tgate_x trunk_x} {
    global plan row_y
    set stops {}
    for {set row 0} {$row < $plan(rows)} {incr row} {
        lassign [port_at tgate $tgate_x $row_y($row) b] bx by
        hwire $by $bx $trunk_x metal2 0.4
        via2 $trunk_x $by
        lappend stops $by
    }
    return $stops
}

# Place the channel rows of `protection` and tgate, their sel tracks and the muxout trunk
# clear of them, then the core beside the rows with the supply straps, inn and ibias between
# them. Return the positions that the wiring needs, as a dict.
proc channel_and_core {protection} {
    global plan
    lassign [leaf_size tgate] tgate_width

    set prot_x [expr {$plan(edge) + 0.4}]
    set tgate_x [channel_rows $protection $prot_x $plan(edge)]
    set last_sel [sel_tracks $tgate_x]
    set tgate_right [expr {$tgate_x + $tgate_width}]
    set trunk_x [expr {max($tgate_right, $last_sel) + $plan(trunk_clear)}]
    set trunk_stops [muxout_stubs $tgate_x $trunk_x]

    set strap_vss_x [expr {$trunk_x + 1.0 + $plan(strap_gap) + $plan(strap) / 2}]
    set strap_vdd_x [expr {$strap_vss_x + $plan(strap) + $plan(strap_gap)}]
    set inn_x [expr {$strap_vdd_x + $plan(strap) / 2 + 1.0}]
    set ibias_x [expr {$inn_x + 1.0}]
    set core_x [expr {$ibias_x + 1.0}]
    set core_y $plan(bottom_band)
    place_leaf core core $core_x $core_y

    return [dict create prot_x $prot_x tgate_right $tgate_right trunk_x $trunk_x \
        trunk_stops $trunk_stops strap_vss_x $strap_vss_x strap_vdd_x $strap_vdd_x \
        inn_x $inn_x ibias_x $ibias_x core_x $core_x core_y $core_y]
}

# Wire the core placed at (core_x, core_y): the muxout trunk onto inp, out to the right edge
# of a macro `width` wide, out back to inn and ibias to the right edge, both on risers at
# inn_x and ibias_x left of the core, and en down to the bottom edge
proc core_wires {core_x core_y width trunk_x trunk_stops inn_x ibias_x} {
    global plan

    # muxout onto inp
    lassign [port_at core $core_x $core_y inp] ix iy
    lappend trunk_stops $iy
    set trunk_stops [lsort -real $trunk_stops]
    vwire $trunk_x [lindex $trunk_stops 0] [lindex $trunk_stops end] metal3 0.6
    via2 $trunk_x $iy
    hwire $iy $trunk_x $ix metal2 0.3

    # out to the right edge, wide, since it carries the ADC's kick to its 2 pF
    lassign [port_at core $core_x $core_y out] ox oy
    hwire $oy $ox $width metal3 $plan(out_width)
    box [on_grid [expr {$width - 0.2}]]um [on_grid $oy]um [on_grid [expr {$width - 0.2}]]um [on_grid $oy]um
    label out FreeSans 0.2um 0 0 0 center metal3
    port make

    # out back to inn under the core, for unity gain
    set feedback_y [expr {$core_y - 1.0}]
    lassign [port_at core $core_x $core_y inn] nx ny
    vwire $ox $feedback_y $oy metal3 0.6
    via2 $ox $feedback_y
    hwire $feedback_y $inn_x $ox metal2 0.4
    via2 $inn_x $feedback_y
    vwire $inn_x $feedback_y $ny metal3 0.4
    via2 $inn_x $ny
    hwire $ny $inn_x $nx metal2 0.3

    # ibias under the core to the right edge
    set ibias_y [expr {$core_y - 2.2}]
    lassign [port_at core $core_x $core_y ibias] bx by
    hwire $by $ibias_x $bx metal2 0.3
    via2 $ibias_x $by
    vwire $ibias_x $ibias_y $by metal3 0.4
    via2 $ibias_x $ibias_y
    hwire $ibias_y $ibias_x $width metal2 0.4
    port_label ibias metal2 [expr {$width - 0.2}] $ibias_y

    # en down to the bottom edge
    lassign [port_at core $core_x $core_y en] ex ey
    vwire $ex 0 $ey metal3 0.4
    port_label en metal3 $ex 0.2
}

# A metal4 strap of `net` at x over the macro's full height, with a pin at each end
proc strap {net x height} {
    global plan
    set half [expr {$plan(strap) / 2}]
    clear_of_metal4 "the $net strap at x = [format %.2f $x] um" [expr {$x - $half}] 0 [expr {$x + $half}] $height
    vwire $x 0 $height metal4 $plan(strap)
    port_label $net metal4 $x 0.4
    port_label $net metal4 $x [expr {$height - 0.4}]
}

# Supplies of the channel: vdd and vss straps in a pair of columns over the protection cells
# (x_rows is the vss strap) and a pair beside the core (x_core), each row's rails tapped onto
# the first pair, and the two pairs joined by the top row's vdd rail and the bottom row's
# vss rail, which run from tgate's right edge above the core and below the muxout trunk
proc channel_supplies {protection prot_x tgate_right x_rows x_core core_x core_y height} {
    global plan row_y
    set step [expr {$plan(strap) + $plan(strap_gap)}]
    set column(vss,rows) $x_rows
    set column(vdd,rows) [expr {$x_rows + $step}]
    set column(vss,core) $x_core
    set column(vdd,core) [expr {$x_core + $step}]
    foreach net {vss vdd} {
        foreach side {rows core} {
            strap $net $column($net,$side) $height
        }
    }

    # tap every row's rails onto the row straps
    for {set row 0} {$row < $plan(rows)} {incr row} {
        foreach net {vss vdd} {
            lassign [port_at $protection $prot_x $row_y($row) $net] - ry
            stack24 $column($net,rows) $ry
        }
    }

    # join the two pairs
    lassign [port_at $protection $prot_x $row_y([expr {$plan(rows) - 1}]) vdd] - top_rail
    hwire $top_rail $tgate_right $column(vdd,core) metal2 0.6
    stack24 $column(vdd,core) $top_rail
    lassign [port_at $protection $prot_x $row_y(0) vss] - bottom_rail
    hwire $bottom_rail $tgate_right $column(vss,core) metal2 0.6
    stack24 $column(vss,core) $bottom_rail

    # tap the core's supply pins onto the core straps
    lassign [port_at core $core_x $core_y vdd] vx vy
    hwire $vy $column(vdd,core) $vx metal2 0.4
    stack24 $column(vdd,core) $vy
    lassign [port_at core $core_x $core_y vss] sx sy
    hwire $sy $column(vss,core) $sx metal1 0.4
    via1 $column(vss,core) $sy
    stack24 $column(vss,core) $sy
}
