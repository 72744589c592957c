* core with its units drawn apart, as an extraction gives it
.subckt core inp inn out ibias en vdd vss
X0 n1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=6.75 l=3
X1 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=2.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=3
X3 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=2.5
X4 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=2.5
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=2.5
X6 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=2.5
X7 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=3
X8 n1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=6.75 l=3
X9 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=3
X10 mirror enb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=25 as=3.6 ps=25 w=100 l=1
X12 zero n1 vss sky130_fd_pr__res_high_po_1p41 l=45
Cw0 n1 vss 3e-14
.ends core
