vdd_off: every pin at vddh while vdd is held at 0 V, then vdd swept up through the limiter release and down again

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/mux8.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/whelkmux.spice
.include $ROOT/spice/channel.spice

* supplies: vddh up throughout, vdd at 0 V to 10 us, then up to 1.62 V and back at 50 mV/us
vdd vdd 0 pwl(0 0 10u 0 42.4u 1.62 74.8u 0)
vvddh vddh 0 {vddh}
vdrv vdrv 0 pwl(0 0 10u 0 42.4u 1.62 74.8u 0)
vref vsupref 0 pwl(0 0 10u 0 42.4u 1.62 74.8u 0)

* bias reference, off with vdd
xref ibias vsupref 0 ibias_ref

* every sensor's pin at vddh behind its 10 kOhm
xs0 in0 vddh sensor level=0
xs1 in1 vddh sensor level=0
xs2 in2 vddh sensor level=0
xs3 in3 vddh sensor level=0
xs4 in4 vddh sensor level=0
xs5 in5 vddh sensor level=0
xs6 in6 vddh sensor level=0
xs7 in7 vddh sensor level=0

* controls low, from drivers on vdd
vlow lowc 0 0
xden lowc en vdrv 0 ctl_drive
xds0 lowc sel0 vdrv 0 ctl_drive
xds1 lowc sel1 vdrv 0 ctl_drive
xds2 lowc sel2 vdrv 0 ctl_drive
xds3 lowc sel3 vdrv 0 ctl_drive
xds4 lowc sel4 vdrv 0 ctl_drive
xds5 lowc sel5 vdrv 0 ctl_drive
xds6 lowc sel6 vdrv 0 ctl_drive
xds7 lowc sel7 vdrv 0 ctl_drive

xdut in0 in1 in2 in3 in4 in5 in6 in7 out ibias en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh 0 channel
xload out 0 adc_load

.control
save v(vdd) v(xdut.xtop.vlim) i(vdd)
tran 20n 80u 0 50n

* current into the vdd rail from the pins, either way, while vdd is held at 0 V
let into_vdd = abs(i(vdd))
meas tran vdd_off max into_vdd from=5u to=10u
let vdd_off_ua = vdd_off * 1e6
echo "vdd_off_ua = $&vdd_off_ua"

set wr_singlescale
set wr_vecnames
wrdata sense.txt v(vdd) v(xdut.xtop.vlim)
.endc
.end
