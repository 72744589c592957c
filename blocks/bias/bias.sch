v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror with power-down} 100 -900 0 0 0.5 0.5 {}
T {series switch, open while en is low. The wide lvt device drains the pin in 50 ns at ss_cold} 340 -560 0 0 0.2 0.2 {}
T {ibias diode at gm/ID 18 keeps the pin at 0.67 V at ss_cold for the reference's headroom} 120 -240 0 0 0.2 0.2 {}
T {1:1 into the vbp diode} 520 -240 0 0 0.2 0.2 {}
T {vbp diode, 5 uA, same L, density and finger as the OTA tail} 420 -680 0 0 0.2 0.2 {}
T {power-down pull-up of vbp} 720 -680 0 0 0.2 0.2 {}
T {power-down pull-down of the diode gate} 720 -240 0 0 0.2 0.2 {}
T {en complement for bias and precharge} 920 -450 0 0 0.2 0.2 {}
T {estimated wire loads, with 60 um of route on vbp and 40 um on enb} 100 -80 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 -840 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 100 -810 0 0 {name=p2 lab=en}
C {devices/opin.sym} 260 -840 0 0 {name=p3 lab=enb}
C {devices/opin.sym} 260 -810 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 400 -840 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 400 -810 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=M1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l4 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M2
L=2
W=11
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
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M3
L=2
W=11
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
C {devices/lab_pin.sym} 480 -300 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=M4
L=1
W=22
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l16 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l20 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l28 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M8
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 880 -300 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l30 lab=enb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 120 -150 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 240 -150 0 0 {name=C2 m=1 value=6f lvs_ignore=open}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l37 lab=enb}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 360 -150 0 0 {name=C3 m=1 value=4f lvs_ignore=open}
