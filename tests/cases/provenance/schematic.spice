* The cells of bench supply
* prot
.subckt prot pad inner vdd vss
xr1 pad inner vss sky130_fd_pr__res_high_po_2p85 l=7.5
.ends prot

* core
.subckt ota inp inn out vdd vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3
.ends ota

.subckt core inp inn out ibias en vdd vss
xota inp inn out vdd vss ota
.ends core
