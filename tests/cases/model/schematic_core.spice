* core from its leaves, with each side one device of four fingers
.subckt core inp inn out ibias en vdd vss
xota inp inn out vbp n1 mirror vdd vss ota
.ends core

.subckt ota inp inn out vbp n1 mirror vdd vss
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=44 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM1 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=2.5 W=25 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=2.5 W=25 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=30 nf=4 mult=1 m=1
XM4 n1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=30 nf=4 mult=1 m=1
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=200 nf=16 mult=1 m=1
C2 tail vss 2f m=1
.ends
