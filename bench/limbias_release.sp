limbias_release: vlim's release after vdd comes up with vddh already on

* vddh on from the operating point; vdd held off for 10 us, then 1.62 V at 12 us
vvddh vddh 0 {vddh}
vvdd vdd 0 pwl(0 0 10u 0 12u 1.62 13u {vdd})

xdut vlim vddh vdd 0 limbias

* the start-up capacitor begins empty
.ic v(xdut.start)=0

* eight limiter gates on vlim, each limiter's channel held at 0.3 V through 10 kOhm
vchannel channel 0 0.3
r0 channel c0 10k
r1 channel c1 10k
r2 channel c2 10k
r3 channel c3 10k
r4 channel c4 10k
r5 channel c5 10k
r6 channel c6 10k
r7 channel c7 10k
xl0 c0 vlim c0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl1 c1 vlim c1 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl2 c2 vlim c2 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl3 c3 vlim c3 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl4 c4 vlim c4 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl5 c5 vlim c5 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl6 c6 vlim c6 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xl7 c7 vlim c7 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
save v(vlim)
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata limbias_release.txt v(vlim)
.endc
.end
