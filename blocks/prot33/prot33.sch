v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input protection up to vddh} -340 -300 0 0 0.5 0.5 {}
T {series resistor, 1.0 kOhm as in prot} 0 -190 0 0 0.25 0.25 {}
T {clamps at the far end of R1, 5 V devices
Sized for off-state leakage, since ESD
strikes are not simulated. W 10 / L 0.5
in two fingers, as in prot. A pad at
vddh draws under 10 nA at 125 C} 240 -250 0 0 0.25 0.25 {}
T {limiter
W 40 / L 0.5 in eight 5 um fingers, to
fit the layout's 10 um row, passes
0.6 V with 1.0 kOhm at ss, 125 C. Its gate
sits one replica VGS above the limbias
reference, so a pad at vddh leaves inner
0.17 V or more under vdd} 560 -250 0 0 0.25 0.25 {}
T {wire load} 840 -170 0 0 0.25 0.25 {}
T {vdd only runs through, for the tgate
abutted on the right} -340 40 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=inner}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=vlim}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vddh}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 0 0 0 {name=R1
W=2.85
L=7.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l1 lab=pad}
C {devices/lab_pin.sym} 80 30 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M1
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} 280 60 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 90 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=M2
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 lab=mid}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l9 lab=vddh}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l10 lab=vddh}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l11 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=M3
L=0.5
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l12 lab=mid}
C {devices/lab_pin.sym} 600 0 0 0 {name=l13 lab=vlim}
C {devices/lab_pin.sym} 640 30 0 1 {name=l14 lab=inner}
C {devices/lab_pin.sym} 640 0 0 1 {name=l15 lab=vss}
C {devices/capa.sym} 880 0 0 0 {name=C1
m=1
value=2f
lvs_ignore=open
}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l16 lab=mid}
C {devices/lab_pin.sym} 880 30 0 1 {name=l17 lab=vss}
