.subckt core inp inn out ibias en vdd vss
X0 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3
.ends core
