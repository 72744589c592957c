* The cells of bench supply
* prot, extracted by Magic
.subckt prot pad inner vdd vss
X0 inner vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X1 pad inner vss sky130_fd_pr__res_high_po_2p85 l=7.5
Cw0 inner vss 2.88e-15
.ends prot

* core, extracted by Magic
.subckt core inp inn out ibias en vdd vss
X0 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3
.ends core

* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
