* comtaf_logic through Verilator and d_cosim, for the whole-converter decks
*
* The deck must define the library model, with $ROOT under signoff:
*   .model comtaf_logic_lib d_cosim simulation="$ROOT/build/cosim/comtaf_logic.so" delay=10p
* One instance a deck, because the library keeps its state in statics.
* Hold rst_n low across at least one falling clk edge. Verilator starts with
* every register at zero and sees no reset edge at time 0, so until that edge
* the trims read 0 and cal_short is low.
* code0 to code3 are digital nodes, so a deck that reads the code bridges them
* itself. The converter decks code the thermometer words afterwards, and a
* bridge edge on every sample would only cost time points.

.subckt comtaf_logic_xspice
+ clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 code0 code1 code2
+ code3 off0 off1 off2 off3 off4 off5 tail0 tail1 tail2
+ tail3 tail4 cal_short cal_ref cal_done cal_error vdd vss

* Inputs
abridge_in
+ [%vd(clk vss) %vd(rst_n vss) %vd(therm14 vss) %vd(therm13 vss) %vd(therm12 vss) %vd(therm11 vss)
+ %vd(therm10 vss) %vd(therm9 vss) %vd(therm8 vss) %vd(therm7 vss) %vd(therm6 vss) %vd(therm5 vss)
+ %vd(therm4 vss) %vd(therm3 vss) %vd(therm2 vss) %vd(therm1 vss) %vd(therm0 vss) ]
+ [d_clk d_rst_n d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7
+ d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 ]
+ comtaf_logic_in

* Logic, top bit first
alogic
+ [d_clk d_rst_n d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7
+ d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 ]
+ [code3 code2 code1 code0 d_off5 d_off4 d_off3 d_off2 d_off1 d_off0
+ d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_cal_short d_cal_ref d_cal_done d_cal_error ]
+ comtaf_logic_lib

* Outputs
abridge_out
+ [d_off5 d_off4 d_off3 d_off2 d_off1 d_off0
+ d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_cal_short d_cal_ref d_cal_done d_cal_error ]
+ [%vd(off5 vss) %vd(off4 vss)
+ %vd(off3 vss) %vd(off2 vss) %vd(off1 vss) %vd(off0 vss) %vd(tail4 vss) %vd(tail3 vss)
+ %vd(tail2 vss) %vd(tail1 vss) %vd(tail0 vss) %vd(cal_short vss) %vd(cal_ref vss) %vd(cal_done vss)
+ %vd(cal_error vss) ]
+ comtaf_logic_out

* Bridge delays are set short because the XSPICE default of 1 ns is a
* quarter of a clock period.
.model comtaf_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model comtaf_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p input_load=1f

.ends comtaf_logic_xspice
