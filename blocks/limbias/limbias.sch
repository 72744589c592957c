v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter gate bias} 100 -1400 0 0 0.5 0.5 {}
T {master, about 100 nA. M6 is twice M5, and M7 and M8
(0.42/30 in two halves) in triode with their gates
on vddh take the difference of the two VGS} 80 -1300 0 0 0.2 0.2 {}
T {M3 cuts off half of the mirror diode while start
is high, which raises every leg about fourfold} 260 -1240 0 0 0.2 0.2 {}
T {start-up: M10 while start is high} 260 -470 0 0 0.2 0.2 {}
T {legs copy the 0.5/4 fingers of M1 and M4, 10 nA each:
M12, M16 and M23 two, M21 one, M26 ten, M11 a quarter.
M15 and M20 are one finger of M5 at five times
its length, 4 nA} 760 -1240 0 0 0.2 0.2 {}
T {PNP at 2.5 nA} 760 -820 0 0 0.2 0.2 {}
T {each stage adds the VSG of a dense device (M13, M17,
0.5/3 at 16 nA) less that of a sparse one (M14, M18,
20/0.5 at 4 nA), a PTAT step of 0.32 V at 27 C} 960 -880 0 0 0.2 0.2 {}
T {M19 and M22 drop and restore one VSG, so vref
is a follower output that sinks the replica current} 1760 -880 0 0 0.2 0.2 {}
T {replica of the limiter at 20 nA, 20 to 140 times
the limiter's density in a fault at 125 C, so that
vlim settles in microseconds. The reference sits
lower to make up for it} 2160 -880 0 0 0.2 0.2 {}
T {C1 lifts start when arm rises. Until M25, a copy
of the replica, pulls it down to vref, start holds half
of the mirror diode off and lets M26 charge vlim
through M27} 2360 -1320 0 0 0.2 0.2 {}
T {estimated wire loads, with 150 um of route on vlim} 100 -240 0 0 0.2 0.2 {}
C {devices/opin.sym} 100 -1360 0 0 {name=p1 lab=vlim}
C {devices/iopin.sym} 260 -1360 0 0 {name=p2 lab=vddh}
C {devices/ipin.sym} 420 -1360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 580 -1360 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -1000 0 0 {name=M1
L=4
W=2.5
nf=5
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
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l1 lab=vddh}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l4 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1000 0 0 {name=M2
L=4
W=2.5
nf=5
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
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l5 lab=psw}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l8 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1150 0 0 {name=M3
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 320 -1180 0 1 {name=l9 lab=vddh}
C {devices/lab_pin.sym} 280 -1150 0 0 {name=l10 lab=start}
C {devices/lab_pin.sym} 320 -1120 0 1 {name=l11 lab=psw}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l12 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -1000 0 0 {name=M4
L=4
W=5
nf=10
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
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l13 lab=vddh}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l16 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -700 0 0 {name=M5
L=4
W=5
nf=5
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
C {devices/lab_pin.sym} 520 -730 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -700 0 0 {name=M6
L=4
W=10
nf=10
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
C {devices/lab_pin.sym} 120 -730 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l23 lab=deg}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -550 0 0 {name=M7
L=15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 120 -580 0 1 {name=l25 lab=deg}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l26 lab=vddh}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l27 lab=r1}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -400 0 0 {name=M8
L=15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 120 -430 0 1 {name=l29 lab=r1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l30 lab=vddh}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=M10
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l38 lab=start}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1000 0 0 {name=M11
L=16
W=0.5
nf=1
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
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l41 lab=vddh}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l43 lab=n0}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l44 lab=vddh}
C {sky130_fd_pr/pnp_05v5.sym} 800 -700 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l45 lab=n0}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1000 0 0 {name=M12
L=4
W=1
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
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l48 lab=vddh}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l49 lab=pbias}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l50 lab=m1}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l51 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -700 0 0 {name=M13
L=3
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l52 lab=m1}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l53 lab=n0}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l55 lab=m1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -700 0 0 {name=M14
L=0.5
W=20
nf=1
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
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l56 lab=m1}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l58 lab=n1}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l59 lab=m1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M15
L=20
W=1
nf=1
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l60 lab=n1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l61 lab=nbias}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1000 0 0 {name=M16
L=4
W=1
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
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l64 lab=vddh}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l65 lab=pbias}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l66 lab=m2}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l67 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -700 0 0 {name=M17
L=3
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l68 lab=m2}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l71 lab=m2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -700 0 0 {name=M18
L=0.5
W=20
nf=1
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
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l72 lab=m2}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l73 lab=n2}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l74 lab=n2}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l75 lab=m2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -700 0 0 {name=M19
L=0.5
W=5
nf=1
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
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l76 lab=n2}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l77 lab=y}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l78 lab=y}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l79 lab=n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M20
L=20
W=1
nf=1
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
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l80 lab=y}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -1000 0 0 {name=M21
L=4
W=0.5
nf=1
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
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l84 lab=vddh}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 2020 -970 0 1 {name=l86 lab=vref}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l87 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -700 0 0 {name=M22
L=0.5
W=30
nf=1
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
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l88 lab=vref}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l89 lab=y}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l91 lab=vref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1000 0 0 {name=M23
L=4
W=1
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
C {devices/lab_pin.sym} 2220 -1030 0 1 {name=l92 lab=vddh}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l93 lab=pbias}
C {devices/lab_pin.sym} 2220 -970 0 1 {name=l94 lab=vlim}
C {devices/lab_pin.sym} 2220 -1000 0 1 {name=l95 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -700 0 0 {name=M24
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
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l96 lab=vlim}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l97 lab=vlim}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l98 lab=vref}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1150 0 0 {name=C1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -1180 0 1 {name=l100 lab=start}
C {devices/lab_pin.sym} 2400 -1120 0 1 {name=l101 lab=arm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -700 0 0 {name=M25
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
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l102 lab=start}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l103 lab=vlim}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l104 lab=vref}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -1000 0 0 {name=M26
L=4
W=5
nf=10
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
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l106 lab=vddh}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l107 lab=pbias}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l108 lab=boost}
C {devices/lab_pin.sym} 2620 -1000 0 1 {name=l109 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -700 0 0 {name=M27
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 2620 -730 0 1 {name=l110 lab=boost}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=l111 lab=start}
C {devices/lab_pin.sym} 2620 -670 0 1 {name=l112 lab=vlim}
C {devices/lab_pin.sym} 2620 -700 0 1 {name=l113 lab=vss}
C {devices/capa.sym} 100 -150 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l114 lab=pbias}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l115 lab=vss}
C {devices/capa.sym} 220 -150 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l116 lab=nbias}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l117 lab=vss}
C {devices/capa.sym} 340 -150 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l118 lab=deg}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l119 lab=vss}
C {devices/capa.sym} 460 -150 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l120 lab=r1}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l121 lab=vss}
C {devices/capa.sym} 580 -150 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l122 lab=psw}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l123 lab=vss}
C {devices/capa.sym} 700 -150 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l124 lab=start}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l125 lab=vss}
C {devices/capa.sym} 820 -150 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l126 lab=boost}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l127 lab=vss}
C {devices/capa.sym} 940 -150 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l128 lab=n0}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l129 lab=vss}
C {devices/capa.sym} 1060 -150 0 0 {name=C10 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=l130 lab=m1}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=l131 lab=vss}
C {devices/capa.sym} 1180 -150 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1180 -180 0 1 {name=l132 lab=n1}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=l133 lab=vss}
C {devices/capa.sym} 1300 -150 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l134 lab=m2}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l135 lab=vss}
C {devices/capa.sym} 1420 -150 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l136 lab=n2}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l137 lab=vss}
C {devices/capa.sym} 1540 -150 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1540 -180 0 1 {name=l138 lab=y}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=l139 lab=vss}
C {devices/capa.sym} 1660 -150 0 0 {name=C15 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1660 -180 0 1 {name=l140 lab=vref}
C {devices/lab_pin.sym} 1660 -120 0 1 {name=l141 lab=vss}
C {devices/capa.sym} 1780 -150 0 0 {name=C16 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1780 -180 0 1 {name=l142 lab=vlim}
C {devices/lab_pin.sym} 1780 -120 0 1 {name=l143 lab=vss}
T {vdd sense, all from vddh: M28 pulls hold up
and M30 pulls it down once vdd is up; M29
adds to M28 while held, so hold snaps
both ways and arm gives C1 a clean edge} 2800 -1320 0 0 0.2 0.2 {}
T {hold clamps vlim to vss through M33;
arm rises at the release and kicks start
through C1} 2800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -1000 0 0 {name=M28
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l144 lab=vddh}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l146 lab=hold}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l147 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -1000 0 0 {name=M29
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=l148 lab=vddh}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=l149 lab=arm}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=l150 lab=hold}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=l151 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -700 0 0 {name=M30
L=1
W=1
nf=1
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
C {devices/lab_pin.sym} 2820 -730 0 1 {name=l152 lab=hold}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -1000 0 0 {name=M31
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 3220 -1030 0 1 {name=l156 lab=vddh}
C {devices/lab_pin.sym} 3180 -1000 0 0 {name=l157 lab=hold}
C {devices/lab_pin.sym} 3220 -970 0 1 {name=l158 lab=arm}
C {devices/lab_pin.sym} 3220 -1000 0 1 {name=l159 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -700 0 0 {name=M32
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 3220 -730 0 1 {name=l160 lab=arm}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l161 lab=hold}
C {devices/lab_pin.sym} 3220 -670 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 3220 -700 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -700 0 0 {name=M33
L=1
W=1
nf=1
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
C {devices/lab_pin.sym} 3420 -730 0 1 {name=l164 lab=vlim}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=l165 lab=hold}
C {devices/lab_pin.sym} 3420 -670 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=l167 lab=vss}
C {devices/capa.sym} 1900 -150 0 0 {name=C17 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 -180 0 1 {name=l168 lab=hold}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l169 lab=vss}
C {devices/capa.sym} 2020 -150 0 0 {name=C18 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l170 lab=arm}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l171 lab=vss}
