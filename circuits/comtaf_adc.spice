* Comtaf converter top: track-and-hold, core, 15 comparators, clock phases

.subckt comtaf_adc vinp vinn vcm ibias clk
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ off5 off4 off3 off2 off1 off0 tail4 tail3 tail2 tail1 tail0 cal_short cal_done vdd vss

* The core comes first, so a mismatch sample draws the same core here as in a deck of the core alone
xcore hp hn ibias dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ offi5 offi4 offi3 offi2 offi1 offi0 offb5 offb4 offb3 offb2 offb1 offb0
+ taili4 taili3 taili2 taili1 taili0 tailb4 tailb3 tailb2 tailb1 tailb0 centre vdd vss comtaf_core

xth vinp vinn vcm hp hn in_on in_on_b sh_on sh_on_b vdd vss comtaf_th

xclk clk cal_short_i clk_latch clk_sample clk_sample_b in_on in_on_b sh_on sh_on_b vdd vss comtaf_clock_gen

* Comparators
* Bit 7 compares the drains, bit 7 + j the N drain with P tap j, bit 7 - j N tap j with the P drain
xcmp0 tn7 dp clk_sample clk_sample_b clk_latch q0 vdd vss comtaf_comparator
xcmp1 tn6 dp clk_sample clk_sample_b clk_latch q1 vdd vss comtaf_comparator
xcmp2 tn5 dp clk_sample clk_sample_b clk_latch q2 vdd vss comtaf_comparator
xcmp3 tn4 dp clk_sample clk_sample_b clk_latch q3 vdd vss comtaf_comparator
xcmp4 tn3 dp clk_sample clk_sample_b clk_latch q4 vdd vss comtaf_comparator
xcmp5 tn2 dp clk_sample clk_sample_b clk_latch q5 vdd vss comtaf_comparator
xcmp6 tn1 dp clk_sample clk_sample_b clk_latch q6 vdd vss comtaf_comparator
xcmp7 dn dp clk_sample clk_sample_b clk_latch q7 vdd vss comtaf_comparator
xcmp8 dn tp1 clk_sample clk_sample_b clk_latch q8 vdd vss comtaf_comparator
xcmp9 dn tp2 clk_sample clk_sample_b clk_latch q9 vdd vss comtaf_comparator
xcmp10 dn tp3 clk_sample clk_sample_b clk_latch q10 vdd vss comtaf_comparator
xcmp11 dn tp4 clk_sample clk_sample_b clk_latch q11 vdd vss comtaf_comparator
xcmp12 dn tp5 clk_sample clk_sample_b clk_latch q12 vdd vss comtaf_comparator
xcmp13 dn tp6 clk_sample clk_sample_b clk_latch q13 vdd vss comtaf_comparator
xcmp14 dn tp7 clk_sample clk_sample_b clk_latch q14 vdd vss comtaf_comparator

* Thermometer outputs
xbq0 q0 vss vss vdd vdd therm0 sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vdd vdd therm1 sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vdd vdd therm2 sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vdd vdd therm3 sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vdd vdd therm4 sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vdd vdd therm5 sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vdd vdd therm6 sky130_fd_sc_hd__buf_1
xbq7 q7 vss vss vdd vdd therm7 sky130_fd_sc_hd__buf_1
xbq8 q8 vss vss vdd vdd therm8 sky130_fd_sc_hd__buf_1
xbq9 q9 vss vss vdd vdd therm9 sky130_fd_sc_hd__buf_1
xbq10 q10 vss vss vdd vdd therm10 sky130_fd_sc_hd__buf_1
xbq11 q11 vss vss vdd vdd therm11 sky130_fd_sc_hd__buf_1
xbq12 q12 vss vss vdd vdd therm12 sky130_fd_sc_hd__buf_1
xbq13 q13 vss vss vdd vdd therm13 sky130_fd_sc_hd__buf_1
xbq14 q14 vss vss vdd vdd therm14 sky130_fd_sc_hd__buf_1

* Trim and control inputs
* Every code bit arrives through a buffer and leaves in both polarities, so no outside driver reaches the DACs
xboff5 off5 vss vss vdd vdd offi5 sky130_fd_sc_hd__buf_1
xioff5 offi5 vss vss vdd vdd offb5 sky130_fd_sc_hd__inv_1
xboff4 off4 vss vss vdd vdd offi4 sky130_fd_sc_hd__buf_1
xioff4 offi4 vss vss vdd vdd offb4 sky130_fd_sc_hd__inv_1
xboff3 off3 vss vss vdd vdd offi3 sky130_fd_sc_hd__buf_1
xioff3 offi3 vss vss vdd vdd offb3 sky130_fd_sc_hd__inv_1
xboff2 off2 vss vss vdd vdd offi2 sky130_fd_sc_hd__buf_1
xioff2 offi2 vss vss vdd vdd offb2 sky130_fd_sc_hd__inv_1
xboff1 off1 vss vss vdd vdd offi1 sky130_fd_sc_hd__buf_1
xioff1 offi1 vss vss vdd vdd offb1 sky130_fd_sc_hd__inv_1
xboff0 off0 vss vss vdd vdd offi0 sky130_fd_sc_hd__buf_1
xioff0 offi0 vss vss vdd vdd offb0 sky130_fd_sc_hd__inv_1
xbtail4 tail4 vss vss vdd vdd taili4 sky130_fd_sc_hd__buf_1
xitail4 taili4 vss vss vdd vdd tailb4 sky130_fd_sc_hd__inv_1
xbtail3 tail3 vss vss vdd vdd taili3 sky130_fd_sc_hd__buf_1
xitail3 taili3 vss vss vdd vdd tailb3 sky130_fd_sc_hd__inv_1
xbtail2 tail2 vss vss vdd vdd taili2 sky130_fd_sc_hd__buf_1
xitail2 taili2 vss vss vdd vdd tailb2 sky130_fd_sc_hd__inv_1
xbtail1 tail1 vss vss vdd vdd taili1 sky130_fd_sc_hd__buf_1
xitail1 taili1 vss vss vdd vdd tailb1 sky130_fd_sc_hd__inv_1
xbtail0 tail0 vss vss vdd vdd taili0 sky130_fd_sc_hd__buf_1
xitail0 taili0 vss vss vdd vdd tailb0 sky130_fd_sc_hd__inv_1
xbcs cal_short vss vss vdd vdd cal_short_i sky130_fd_sc_hd__buf_1
xbcd cal_done vss vss vdd vdd centre sky130_fd_sc_hd__buf_1

* Estimated wire loads
* The drains run past all 15 comparators, each tap to one comparator
cwdp dp vss 40f
cwdn dn vss 40f
cwt1 tp1 vss 10f
cwt2 tp2 vss 10f
cwt3 tp3 vss 10f
cwt4 tp4 vss 10f
cwt5 tp5 vss 10f
cwt6 tp6 vss 10f
cwt7 tp7 vss 10f
cwn1 tn1 vss 10f
cwn2 tn2 vss 10f
cwn3 tn3 vss 10f
cwn4 tn4 vss 10f
cwn5 tn5 vss 10f
cwn6 tn6 vss 10f
cwn7 tn7 vss 10f
.ends comtaf_adc
