# Routed layout census

if {![info exists ::env(FLOW_ODB)] || $::env(FLOW_ODB) eq ""} {
    puts stderr "layout.tcl: FLOW_ODB is not set"
    exit 1
}
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Check the antenna rule on the routed nets
check_antennas

# Count the cells, less fill and tap cells
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "cells $cells"
puts "cell_area [format %.1f $area]"
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
