* Sequencer co-simulation and ADC handshake

* co-simulated sequencer with kit drivers on its outputs
* Bits go in ascending order on the ports (wake0 is the least significant). The d_cosim
* vectors list each bus from its top bit down, as the wrapper packs them.
.subckt seq_cosim clk rst_n start ack
+ wake0 wake1 wake2 wake3 wake4 wake5 wake6 wake7
+ settle0 settle1 settle2 settle3 settle4 settle5 settle6 settle7
+ en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ready busy channel0 channel1 channel2
+ vdd vss

* sample the inputs
* The clock bridge is faster than the data bridge. An input that crosses together with
* clk therefore reaches the logic after the edge, as a flop launched by that edge would.
aclock [%vd(clk vss)] [dclk] clock_in
ainputs [%vd(rst_n vss) %vd(start vss) %vd(ack vss)
+ %vd(wake7 vss) %vd(wake6 vss) %vd(wake5 vss) %vd(wake4 vss)
+ %vd(wake3 vss) %vd(wake2 vss) %vd(wake1 vss) %vd(wake0 vss)
+ %vd(settle7 vss) %vd(settle6 vss) %vd(settle5 vss) %vd(settle4 vss)
+ %vd(settle3 vss) %vd(settle2 vss) %vd(settle1 vss) %vd(settle0 vss)]
+ [drst_n dstart dack dwake7 dwake6 dwake5 dwake4 dwake3 dwake2 dwake1 dwake0
+ dsettle7 dsettle6 dsettle5 dsettle4 dsettle3 dsettle2 dsettle1 dsettle0] data_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model data_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* run the logic
* The output delay stands for the clock-to-output time of a sky130_fd_sc_hd__dfrtp_1 at tt.
alogic [dclk drst_n dstart dack dwake7 dwake6 dwake5 dwake4 dwake3 dwake2 dwake1 dwake0
+ dsettle7 dsettle6 dsettle5 dsettle4 dsettle3 dsettle2 dsettle1 dsettle0]
+ [den dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dready dbusy dchannel2 dchannel1 dchannel0]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/whelkmux_seq_cosim.so" delay=300p

* drive the analog side with 1 ns edges
aoutputs [den dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dready dbusy dchannel0 dchannel1 dchannel2]
+ [%vd(aen vss) %vd(asel0 vss) %vd(asel1 vss) %vd(asel2 vss) %vd(asel3 vss) %vd(asel4 vss)
+ %vd(asel5 vss) %vd(asel6 vss) %vd(asel7 vss) %vd(aready vss) %vd(abusy vss)
+ %vd(achannel0 vss) %vd(achannel1 vss) %vd(achannel2 vss)] edge_out
.model edge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* buffer every output
xen aen vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xsel0 asel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 asel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 asel2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xsel3 asel3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
xsel4 asel4 vss vss vdd vdd sel4 sky130_fd_sc_hd__buf_2
xsel5 asel5 vss vss vdd vdd sel5 sky130_fd_sc_hd__buf_2
xsel6 asel6 vss vss vdd vdd sel6 sky130_fd_sc_hd__buf_2
xsel7 asel7 vss vss vdd vdd sel7 sky130_fd_sc_hd__buf_2
xready aready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbusy abusy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
xchannel0 achannel0 vss vss vdd vdd channel0 sky130_fd_sc_hd__buf_2
xchannel1 achannel1 vss vss vdd vdd channel1 sky130_fd_sc_hd__buf_2
xchannel2 achannel2 vss vss vdd vdd channel2 sky130_fd_sc_hd__buf_2
.ends seq_cosim

* ADC handshake, a one-cycle ack two clk cycles after ready rises
.subckt adc_handshake clk ready ack vss

* sample clk and ready
ahandclock [%vd(clk vss)] [dclk] hand_clock
ahandready [%vd(ready vss)] [dready] hand_data
.model hand_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model hand_data adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* find the rising edge of ready
aseen dready dclk null null seen null hand_flop
aseen_last seen dclk null null seen_last null hand_flop
arise [seen ~seen_last] rise hand_gate
.model hand_flop d_dff clk_delay=200p set_delay=200p reset_delay=200p rise_delay=100p fall_delay=100p ic=0
.model hand_gate d_and rise_delay=100p fall_delay=100p

* register the ack pulse and drive it with 1 ns edges
aack rise dclk null null dack null hand_flop
aackout [dack] [%vd(ack vss)] hand_out
.model hand_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends adc_handshake
