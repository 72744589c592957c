* 8:1 analog multiplexer

.subckt mux8 in0 in1 in2 in3 in4 in5 in6 in7 muxout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss
xgate0 in0 muxout sel0 vdd vss tgate
xgate1 in1 muxout sel1 vdd vss tgate
xgate2 in2 muxout sel2 vdd vss tgate
xgate3 in3 muxout sel3 vdd vss tgate
xgate4 in4 muxout sel4 vdd vss tgate
xgate5 in5 muxout sel5 vdd vss tgate
xgate6 in6 muxout sel6 vdd vss tgate
xgate7 in7 muxout sel7 vdd vss tgate
.ends mux8
