v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 100 -900 0 0 0.5 0.5 {}
T {tail 10 uA at gm/ID 15.5, wide for a low VSD at sf_cold with 0.6 V in} 440 -760 0 0 0.2 0.2 {}
T {WL 62.5 um2 for 2 mV sigma, gm/ID 11.3, L 2.5 for self-gain 150, n-well on vdd} 120 -580 0 0 0.2 0.2 {}
T {25 mV above the VGS of M6, WL 90 um2 for 3/4 of the pair sigma} 120 -240 0 0 0.2 0.2 {}
T {gm/ID 23.4 at 25 uA holds node 1 at 0.44 V, low enough for the pair at fs_hot} 940 -240 0 0 0.2 0.2 {}
T {25 uA, same L and density as M5} 940 -760 0 0 0.2 0.2 {}
T {Rz 10.7 kOhm puts the zero on P2 at tt, 9 % up so it still does with res low} 720 -560 0 0 0.2 0.2 {}
T {Cc 1 pF} 720 -400 0 0 0.2 0.2 {}
T {estimated wire loads, with 20 um of route on n1 and mirror and 50 um on out} 100 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 -840 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 -810 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 260 -840 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 100 -780 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 260 -810 0 0 {name=p5 lab=n1}
C {devices/iopin.sym} 260 -780 0 0 {name=p6 lab=mirror}
C {devices/iopin.sym} 400 -840 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 400 -810 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M5
L=1
W=44
nf=4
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
C {devices/lab_pin.sym} 380 -700 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=M1
L=2.5
W=25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l8 lab=mirror}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M2
L=2.5
W=25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l12 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M3
L=3
W=30
nf=4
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
C {devices/lab_pin.sym} 280 -300 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=M4
L=3
W=30
nf=4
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
C {devices/lab_pin.sym} 480 -300 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=R1
W=1.41
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l22 lab=zero}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -380 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -410 0 1 {name=l24 lab=zero}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l25 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=M6
L=1
W=200
nf=16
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
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M7
L=1
W=110
nf=8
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
C {devices/lab_pin.sym} 880 -700 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l33 lab=out}
C {devices/capa.sym} 120 -150 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l35 lab=vss}
C {devices/capa.sym} 240 -150 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l36 lab=zero}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l37 lab=vss}
C {devices/capa.sym} 360 -150 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l38 lab=n1}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l39 lab=vss}
C {devices/capa.sym} 480 -150 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l40 lab=mirror}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l41 lab=vss}
C {devices/capa.sym} 600 -150 0 0 {name=C6 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l43 lab=vss}
