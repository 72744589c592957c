* core whose pair drains into resistors, so it has no mirror
.subckt core inp inn out ibias en vdd vss
X1 left inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5
X2 right inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5
X3 left vss vss sky130_fd_pr__res_high_po_1p41 l=45
X4 right vss vss sky130_fd_pr__res_high_po_1p41 l=45
.ends core
