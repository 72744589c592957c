modes: whelkmux through a masked repeated scan, one channel repeated and a held buffer, under the co-simulated sequencer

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

* clock and reset
vclk clk 0 pulse(0 {vdd} 10n 1n 1n {period / 2 - 1n} {period})
vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})

* one mask bit, set for each of the three masks of the run
.subckt mask_bit bit vss first=0 second=0 third=0
vbit bit vss pwl(0 {vdd * first} 16u {vdd * first} 16.001u {vdd * second}
+ 25u {vdd * second} 25.001u {vdd * third})
.ends mask_bit

* masks: channels 1, 3, 4 and 6, then channel 5 alone from 16 us, then channels 0 and 7 from 25 us
xmask0 mask0 0 mask_bit first=0 second=0 third=1
xmask1 mask1 0 mask_bit first=1 second=0 third=0
xmask2 mask2 0 mask_bit first=0 second=0 third=0
xmask3 mask3 0 mask_bit first=1 second=0 third=0
xmask4 mask4 0 mask_bit first=1 second=0 third=0
xmask5 mask5 0 mask_bit first=0 second=1 third=0
xmask6 mask6 0 mask_bit first=1 second=0 third=0
xmask7 mask7 0 mask_bit first=0 second=0 third=1

* start the masked scan, the repeated channel and the scan from the held buffer
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0
+ 16.5u 0 16.501u {vdd} 16.6u {vdd} 16.601u 0
+ 26u 0 26.001u {vdd} 26.1u {vdd} 26.101u 0)

* repeat the masked scan once and channel 5 four times
* repeat_scan is read at the last ack of each scan (7.8, 15.4, 18.1, 20, 21.9 and 23.8 us),
* so it falls midway between two of them.
vrepeat repeat_scan 0 pwl(0 {vdd} 11.5u {vdd} 11.501u 0 16u 0 16.001u {vdd} 22.8u {vdd} 22.801u 0)

* hold the buffer on channel 5 after its last sample, and power it down while idle
vhold hold_on 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)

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
save v(out) v(ready) v(ack) v(held) v(en) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
tran 1n 32u 0 2n
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(out) v(ready) v(ack) v(held) v(en) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
.endc
.end
