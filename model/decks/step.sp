step: core in unity gain, large input steps and small ones of 30, 40 and 50 mV

.include $ROOT/bench/fixtures.spice

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vsupref 0 {vdd}

* bias reference and enable
xref ibias vsupref 0 ibias_ref
ven enc 0 {vdd}
xden enc en vdrv 0 ctl_drive

* a step every 1 us with 1 ns edges, behind the 10 kOhm source impedance
vstep source 0 pwl(0 0.15 1u 0.15 1.001u 0.6 2u 0.6 2.001u 0.15 3u 0.15 3.001u 0.35
+ 4u 0.35 4.001u 0.38 5u 0.38 5.001u 0.35 6u 0.35 6.001u 0.39 7u 0.39 7.001u 0.35
+ 8u 0.35 8.001u 0.40 9u 0.40 9.001u 0.35)
rsource source inp 10k

* buffer in unity gain with the ADC's 2 pF
xcore inp out out ibias en vdd 0 core
xload out 0 adc_load

.control
save v(out)
tran 0.2n 10u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc
.end
