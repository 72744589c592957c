* Bench fixtures

* chip bias reference: a pfet_01v8 mirror output with its own supply
* The mirror's input current is ideal, as it stands for the chip's reference
* outside the IP. The output saturates toward vsup when the ibias pin opens.
.subckt ibias_ref pin vsup vss
iref nref vss {ibias}
xdiode nref nref vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsource pin nref vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* 0.5 pF of pin and route, to the reference's own supply
xcpin vsup pin sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends ibias_ref

* ADC sampling capacitor, 2 pF
.subckt adc_load out vss
xcs out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends adc_load

* control driver: kit buffer, so the blocks see a real edge and driver
.subckt ctl_drive in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends ctl_drive

* sensor: a dc level behind its 10 kOhm source impedance, which lies off chip
.subckt sensor in vss level=0.3
vsource source vss {level}
rsource source in 10k
.ends sensor
