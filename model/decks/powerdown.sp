powerdown: core output level with en low, with the ibias pin's source

.include $ROOT/bench/fixtures.spice

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vsupref 0 {vdd}

* bias reference
xref ibias vsupref 0 ibias_ref

* input at 0.6 V behind its source impedance
xs0 inp 0 sensor level=0.6

* en held low through a kit buffer
ven enc 0 0
xden enc en vdrv 0 ctl_drive

* buffer in unity gain with the ADC's 2 pF
xcore inp out out ibias en vdd 0 core
xload out 0 adc_load

.control
save v(out)
tran 1n 3u 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(out)
.endc
.end
