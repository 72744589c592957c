* whelkmux33 channel with inputs up to vddh

.subckt whelkmux33 in0 in1 in2 in3 in4 in5 in6 in7 out ibias en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh vss

* input protection and limiters
xprot0 in0 inner0 vlim vddh vdd vss prot33
xprot1 in1 inner1 vlim vddh vdd vss prot33
xprot2 in2 inner2 vlim vddh vdd vss prot33
xprot3 in3 inner3 vlim vddh vdd vss prot33
xprot4 in4 inner4 vlim vddh vdd vss prot33
xprot5 in5 inner5 vlim vddh vdd vss prot33
xprot6 in6 inner6 vlim vddh vdd vss prot33
xprot7 in7 inner7 vlim vddh vdd vss prot33

* limiter gate bias, on in power-down too
xlimbias vlim vddh vdd vss limbias

* channel select
xmux inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 muxout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss mux8

* estimated loads of the wires between the leaves
xwires inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 muxout vss wire_loads

* buffer in unity gain
xcore muxout out out ibias en vdd vss core
.ends whelkmux33
