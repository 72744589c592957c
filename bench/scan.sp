scan: whelkmux scanning eight channels twice under the co-simulated sequencer

.include $ROOT/bench/fixtures.spice
.include $ROOT/bench/sequencer.spice
.include $ROOT/spice/mux8.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/whelkmux.spice
.include $ROOT/spice/channel.spice

* clock period, sequencer counts and the ADC's tracking cycles
.param period=50n wake_cycles=30 settle_cycles=20 tracking=8

* supplies
vdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vdig vdig 0 {vdd}
vref vsupref 0 {vdd}

* bias reference
xref ibias vsupref 0 ibias_ref

* sensors, eight distinct levels
xs0 in0 0 sensor level=0.15
xs1 in1 0 sensor level=0.214286
xs2 in2 0 sensor level=0.278571
xs3 in3 0 sensor level=0.342857
xs4 in4 0 sensor level=0.407143
xs5 in5 0 sensor level=0.471429
xs6 in6 0 sensor level=0.535714
xs7 in7 0 sensor level=0.6

* clock, reset, and a start for each scan
vclk clk 0 pulse(0 {vdd} 10n 1n 1n {period / 2 - 1n} {period})
vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0
+ 17u 0 17.001u {vdd} 17.1u {vdd} 17.101u 0)

* every channel, each scan on its own start, and the buffer off between scans
xmask mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 0 count_bits count=255
vrepeat repeat_scan 0 0
vhold hold_on 0 0

* sequencer, with wake_cycles 30 (1.5 us) and settle_cycles 20 (1 us) at 20 MHz
xwake wake0 wake1 wake2 wake3 wake4 wake5 wake6 wake7 0 count_bits count={wake_cycles}
xsettle settle0 settle1 settle2 settle3 settle4 settle5 settle6 settle7 0 count_bits count={settle_cycles}
xseq clk rst_n start ack repeat_scan hold_on
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ wake0 wake1 wake2 wake3 wake4 wake5 wake6 wake7
+ settle0 settle1 settle2 settle3 settle4 settle5 settle6 settle7
+ en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ready busy channel0 channel1 channel2
+ vdig 0 seq_cosim

* SAR ADC control and sampling network
xadc clk ready ack discharge 0 adc_control tracking={tracking}
xsampler out held ack discharge vdig 0 adc_sampler

xdut in0 in1 in2 in3 in4 in5 in6 in7 out ibias en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vddh 0 channel

.control
save v(out) v(ready) v(ack) v(held) v(en)
tran 1n 34u 0 2n
set wr_singlescale
set wr_vecnames
wrdata scan.txt v(out) v(ready) v(ack) v(held)
wrdata enable.txt v(en)
.endc
.end
