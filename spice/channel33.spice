* whelkmux33 as the benches' channel

* The variant's configuration runs the benches with this file in place of
* spice/channel.spice, which places the 1.8 V whelkmux.
.subckt channel in0 in1 in2 in3 in4 in5 in6 in7 out ibias en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh vss
xtop in0 in1 in2 in3 in4 in5 in6 in7 out ibias en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh vss whelkmux33
.ends channel

* The input path alone, for the loop bench, which breaks the feedback at the core.
.subckt inputs in0 in1 in2 in3 in4 in5 in6 in7 muxout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh vss
xprot0 in0 inner0 vlim vddh vdd vss prot33
xprot1 in1 inner1 vlim vddh vdd vss prot33
xprot2 in2 inner2 vlim vddh vdd vss prot33
xprot3 in3 inner3 vlim vddh vdd vss prot33
xprot4 in4 inner4 vlim vddh vdd vss prot33
xprot5 in5 inner5 vlim vddh vdd vss prot33
xprot6 in6 inner6 vlim vddh vdd vss prot33
xprot7 in7 inner7 vlim vddh vdd vss prot33
xlimbias vlim vddh vdd vss limbias
xmux inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 muxout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss mux8
xwires inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 muxout vss wire_loads
.ends inputs
