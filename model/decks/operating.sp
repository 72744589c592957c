operating: core in unity gain at vin, offset against each matched device's threshold

.include $ROOT/bench/fixtures.spice

.param vin=0.15

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vsupref 0 {vdd}

* bias reference and enable
xref ibias vsupref 0 ibias_ref
ven enc 0 {vdd}
xden enc en vdrv 0 ctl_drive

* input at vin behind its source impedance
xs0 inp 0 sensor level={vin}

* buffer in unity gain with the ADC's 2 pF
xcore inp out out ibias en vdd 0 core
xload out 0 adc_load

.control
op
let offset = v(out) - v(inp)
echo "reference = $&offset"
* probes
.endc
.end
