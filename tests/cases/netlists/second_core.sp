second core: a deck that carries its own core
.include ../../../spice/core.spice
.subckt core inp inn out ibias en vdd vss
r1 inp out 1k
.ends core
.end
