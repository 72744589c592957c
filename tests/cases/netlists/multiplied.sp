multiplied: one own cell with m=, one kit device with m=
xmux a b c d e f g h muxout s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 mux8 m=2
xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.end
