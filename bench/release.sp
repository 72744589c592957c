release: the limiter bias after vdd rises with vddh already up, every pin at vddh and the start-up node discharged

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/mux8.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/whelkmux.spice
.include $ROOT/spice/channel.spice

* supplies: vddh up from the operating point, vdd up at 10 us, in its range from 12 us
vdd vdd 0 pwl(0 0 10u 0 12u 1.62 12.01u {vdd})
vvddh vddh 0 {vddh}
vdrv vdrv 0 pwl(0 0 10u 0 12u 1.62 12.01u {vdd})
vref vsupref 0 pwl(0 0 10u 0 12u 1.62 12.01u {vdd})

* bias reference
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

* controls low: the channel stays powered down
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

* Discharge the start-up node, as after vddh has been up alone for a long time. The node is
* labelled in the drawn limbias, so this reaches its extraction too.
.ic v(xdut.xtop.xlimbias.start)=0

.control
save v(xdut.xtop.vlim)
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(xdut.xtop.vlim)
.endc
.end
