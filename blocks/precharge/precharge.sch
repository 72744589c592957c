v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA pre-charge} 100 -900 0 0 0.5 0.5 {}
T {holds n1 low while en is low, so M6 starts off} 320 -240 0 0 0.2 0.2 {}
T {holds the mirror gate low} 520 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 -840 0 0 {name=p1 lab=enb}
C {devices/iopin.sym} 260 -840 0 0 {name=p2 lab=n1}
C {devices/iopin.sym} 260 -810 0 0 {name=p3 lab=mirror}
C {devices/iopin.sym} 400 -840 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l8 lab=vss}
