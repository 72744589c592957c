core_loop: core loop gain in unity gain with 2 pF, by Tian's two injections

.include $ROOT/bench/fixtures.spice

.param vin=0.15

* supplies
vdd vdd 0 {vdd}
vref vsupref 0 {vdd}

* bias reference, input and enable
xref ibias vsupref 0 ibias_ref
vin inp 0 {vin}
ven en 0 {vdd}

* buffer with its feedback broken between out and the inverting input
xcore inp feedback out ibias en vdd 0 core
xload out 0 adc_load
vprobe feedback out dc 0 ac 1
iprobe 0 feedback dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection, then current injection
ac dec 20 1 1g
wrdata loop_voltage.txt v(out) v(feedback)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g
wrdata loop_current.txt i(vprobe)
.endc
.end
