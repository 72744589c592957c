* Sequencer co-simulation and ADC control

* co-simulated sequencer with kit drivers on its outputs
* Bits go in ascending order on the ports (mask0 and wake0 are the least significant). The d_cosim
* vectors list each bus from its top bit down, as the wrapper packs them.
.subckt seq_cosim clk rst_n start ack repeat_scan hold_on
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ wake0 wake1 wake2 wake3 wake4 wake5 wake6 wake7
+ settle0 settle1 settle2 settle3 settle4 settle5 settle6 settle7
+ en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ready busy channel0 channel1 channel2
+ vdd vss

* sample the inputs
* The clock bridge is faster than the data bridge. An input that crosses together with
* clk therefore reaches the logic after the edge, as a flop launched by that edge would.
aclock [%vd(clk vss)] [dclk] clock_in
ainputs [%vd(rst_n vss) %vd(start vss) %vd(ack vss) %vd(repeat_scan vss) %vd(hold_on vss)
+ %vd(mask7 vss) %vd(mask6 vss) %vd(mask5 vss) %vd(mask4 vss)
+ %vd(mask3 vss) %vd(mask2 vss) %vd(mask1 vss) %vd(mask0 vss)
+ %vd(wake7 vss) %vd(wake6 vss) %vd(wake5 vss) %vd(wake4 vss)
+ %vd(wake3 vss) %vd(wake2 vss) %vd(wake1 vss) %vd(wake0 vss)
+ %vd(settle7 vss) %vd(settle6 vss) %vd(settle5 vss) %vd(settle4 vss)
+ %vd(settle3 vss) %vd(settle2 vss) %vd(settle1 vss) %vd(settle0 vss)]
+ [drst_n dstart dack drepeat_scan dhold_on dmask7 dmask6 dmask5 dmask4 dmask3 dmask2 dmask1 dmask0
+ dwake7 dwake6 dwake5 dwake4 dwake3 dwake2 dwake1 dwake0
+ dsettle7 dsettle6 dsettle5 dsettle4 dsettle3 dsettle2 dsettle1 dsettle0] data_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model data_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* run the logic
* The output delay stands for the clock-to-output time of a sky130_fd_sc_hd__dfrtp_1 at tt.
alogic [dclk drst_n dstart dack drepeat_scan dhold_on dmask7 dmask6 dmask5 dmask4 dmask3 dmask2 dmask1 dmask0
+ dwake7 dwake6 dwake5 dwake4 dwake3 dwake2 dwake1 dwake0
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

* sequencer count as eight static bits, least significant first
.subckt count_bits bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vss count=1
vbit0 bit0 vss {vdd * (floor(count / 1) % 2)}
vbit1 bit1 vss {vdd * (floor(count / 2) % 2)}
vbit2 bit2 vss {vdd * (floor(count / 4) % 2)}
vbit3 bit3 vss {vdd * (floor(count / 8) % 2)}
vbit4 bit4 vss {vdd * (floor(count / 16) % 2)}
vbit5 bit5 vss {vdd * (floor(count / 32) % 2)}
vbit6 bit6 vss {vdd * (floor(count / 64) % 2)}
vbit7 bit7 vss {vdd * (floor(count / 128) % 2)}
.ends count_bits

* SAR ADC control
* A sample is taken by opening the switch as ack rises. ack stays high through a conversion
* of 30 clk cycles, while the reset switch empties the capacitor, and the switch then closes
* onto out with the capacitor discharged. The next sample waits for ready and for `tracking`
* cycles (1 to 16) of tracking since the switch closed.
.subckt adc_control clk ready ack discharge vss tracking=8

* sample clk and ready
aadcclock [%vd(clk vss)] [dclk] adc_clock
aadcready [%vd(ready vss)] [dready] adc_data
.model adc_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model adc_data adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sample once ready is high and the last tracking time is over
atake [dready ~dbusy] take adc_gate
.model adc_gate d_and rise_delay=100p fall_delay=100p

* count the edges since the sample
* The sample is taken on edge 0, and stage k is high from edge k - 1 to edge k.
astage1 take dclk null null stage1 null adc_flop
astage2 stage1 dclk null null stage2 null adc_flop
astage3 stage2 dclk null null stage3 null adc_flop
astage4 stage3 dclk null null stage4 null adc_flop
astage5 stage4 dclk null null stage5 null adc_flop
astage6 stage5 dclk null null stage6 null adc_flop
astage7 stage6 dclk null null stage7 null adc_flop
astage8 stage7 dclk null null stage8 null adc_flop
astage9 stage8 dclk null null stage9 null adc_flop
astage10 stage9 dclk null null stage10 null adc_flop
astage11 stage10 dclk null null stage11 null adc_flop
astage12 stage11 dclk null null stage12 null adc_flop
astage13 stage12 dclk null null stage13 null adc_flop
astage14 stage13 dclk null null stage14 null adc_flop
astage15 stage14 dclk null null stage15 null adc_flop
astage16 stage15 dclk null null stage16 null adc_flop
astage17 stage16 dclk null null stage17 null adc_flop
astage18 stage17 dclk null null stage18 null adc_flop
astage19 stage18 dclk null null stage19 null adc_flop
astage20 stage19 dclk null null stage20 null adc_flop
astage21 stage20 dclk null null stage21 null adc_flop
astage22 stage21 dclk null null stage22 null adc_flop
astage23 stage22 dclk null null stage23 null adc_flop
astage24 stage23 dclk null null stage24 null adc_flop
astage25 stage24 dclk null null stage25 null adc_flop
astage26 stage25 dclk null null stage26 null adc_flop
astage27 stage26 dclk null null stage27 null adc_flop
astage28 stage27 dclk null null stage28 null adc_flop
astage29 stage28 dclk null null stage29 null adc_flop
astage30 stage29 dclk null null stage30 null adc_flop
astage31 stage30 dclk null null stage31 null adc_flop
astage32 stage31 dclk null null stage32 null adc_flop
astage33 stage32 dclk null null stage33 null adc_flop
astage34 stage33 dclk null null stage34 null adc_flop
astage35 stage34 dclk null null stage35 null adc_flop
astage36 stage35 dclk null null stage36 null adc_flop
astage37 stage36 dclk null null stage37 null adc_flop
astage38 stage37 dclk null null stage38 null adc_flop
astage39 stage38 dclk null null stage39 null adc_flop
astage40 stage39 dclk null null stage40 null adc_flop
astage41 stage40 dclk null null stage41 null adc_flop
astage42 stage41 dclk null null stage42 null adc_flop
astage43 stage42 dclk null null stage43 null adc_flop
astage44 stage43 dclk null null stage44 null adc_flop
astage45 stage44 dclk null null stage45 null adc_flop
.model adc_flop d_dff clk_delay=200p set_delay=200p reset_delay=200p rise_delay=100p fall_delay=100p ic=0

* pick the stage that ends the tracking, stage 29 + tracking
* Each of stages 30 to 45 is gated by a static bit that is high for its own count alone.
vpick1 pick1 vss {tracking == 1 ? vdd : 0}
vpick2 pick2 vss {tracking == 2 ? vdd : 0}
vpick3 pick3 vss {tracking == 3 ? vdd : 0}
vpick4 pick4 vss {tracking == 4 ? vdd : 0}
vpick5 pick5 vss {tracking == 5 ? vdd : 0}
vpick6 pick6 vss {tracking == 6 ? vdd : 0}
vpick7 pick7 vss {tracking == 7 ? vdd : 0}
vpick8 pick8 vss {tracking == 8 ? vdd : 0}
vpick9 pick9 vss {tracking == 9 ? vdd : 0}
vpick10 pick10 vss {tracking == 10 ? vdd : 0}
vpick11 pick11 vss {tracking == 11 ? vdd : 0}
vpick12 pick12 vss {tracking == 12 ? vdd : 0}
vpick13 pick13 vss {tracking == 13 ? vdd : 0}
vpick14 pick14 vss {tracking == 14 ? vdd : 0}
vpick15 pick15 vss {tracking == 15 ? vdd : 0}
vpick16 pick16 vss {tracking == 16 ? vdd : 0}
apick [%vd(pick1 vss) %vd(pick2 vss) %vd(pick3 vss) %vd(pick4 vss) %vd(pick5 vss) %vd(pick6 vss)
+ %vd(pick7 vss) %vd(pick8 vss) %vd(pick9 vss) %vd(pick10 vss) %vd(pick11 vss) %vd(pick12 vss)
+ %vd(pick13 vss) %vd(pick14 vss) %vd(pick15 vss) %vd(pick16 vss)]
+ [dpick1 dpick2 dpick3 dpick4 dpick5 dpick6 dpick7 dpick8
+ dpick9 dpick10 dpick11 dpick12 dpick13 dpick14 dpick15 dpick16] adc_data
aend1 [stage30 dpick1] end1 adc_gate
aend2 [stage31 dpick2] end2 adc_gate
aend3 [stage32 dpick3] end3 adc_gate
aend4 [stage33 dpick4] end4 adc_gate
aend5 [stage34 dpick5] end5 adc_gate
aend6 [stage35 dpick6] end6 adc_gate
aend7 [stage36 dpick7] end7 adc_gate
aend8 [stage37 dpick8] end8 adc_gate
aend9 [stage38 dpick9] end9 adc_gate
aend10 [stage39 dpick10] end10 adc_gate
aend11 [stage40 dpick11] end11 adc_gate
aend12 [stage41 dpick12] end12 adc_gate
aend13 [stage42 dpick13] end13 adc_gate
aend14 [stage43 dpick14] end14 adc_gate
aend15 [stage44 dpick15] end15 adc_gate
aend16 [stage45 dpick16] end16 adc_gate
atracked [end1 end2 end3 end4 end5 end6 end7 end8 end9 end10 end11 end12 end13 end14 end15 end16]
+ tracked adc_any
.model adc_any d_or rise_delay=100p fall_delay=100p

* hold ack to edge 30, reset from edge 1 to 29, stay busy to edge 29 + tracking
* The reset switch turns on an edge after the switch opens and off an edge before it closes,
* so out never sees the reset switch.
aack take stage30 dclk null null dack null adc_jk
adischarge stage1 stage29 dclk null null ddischarge null adc_jk
abusy take tracked dclk null null dbusy null adc_jk
.model adc_jk d_jkff clk_delay=200p set_delay=200p reset_delay=200p rise_delay=100p fall_delay=100p ic=0

* drive ack and the reset control with 1 ns edges
aadcout [dack ddischarge] [%vd(ack vss) %vd(discharge vss)] adc_out
.model adc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends adc_control
