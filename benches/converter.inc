* Whole-converter bench fixture: the converter, its logic and the bench's sources
* The deck defines .param per (clock period), the node stim (wanted differential input) and the d_cosim
* library model comtaf_logic_lib.

* Converter and logic
.include circuits/comtaf_adc.spice
.include benches/logic_xspice.inc

* An XSPICE instance makes ngspice cut the truncation error tolerance from 7 to 1, which triples the time
* points. We set it back to the value every deck without the logic runs at. At tt a calibration at trtol 1
* ended on tail code 13, while trtol 7, trtol 3 and trtol 1 with reltol 2e-4 all ended on 11.
.option xtrtol=7
xadc vinp vinn vcm ibias clk
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ off5 off4 off3 off2 off1 off0 tail4 tail3 tail2 tail1 tail0 cal_short cal_done vdd 0 comtaf_adc
xlogic clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 code0 code1 code2 code3 off0 off1 off2 off3 off4 off5 tail0 tail1 tail2 tail3 tail4
+ cal_short cal_ref cal_done cal_error vdd 0 comtaf_logic_xspice

* Supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 25u
ribias vdd ibias 10meg

* Clock, 50 ohm with 100 ps edges, rising at multiples of the period
vclk clk_source 0 pulse(0 {vdd} {-0.05n} 100p 100p {per/2-100p} {per})
rclk clk_source clk 50

* Reset, released after two cycles at a falling edge's quarter period before
vrst rst_source 0 pwl(0 0 {2.25*per} 0 {2.25*per+100p} {vdd})
rrst rst_source rst_n 50

* Input common mode and the differential input
* The bench puts +175 mV on the input while cal_ref is high, as the calibration expects
vvcm vcm_source 0 1.15
rvcm vcm_source vcm 50
bdiff diff 0 v = v(stim) + (0.175 - v(stim)) * v(cal_ref) / {vdd}
bp vinp_source 0 v = 1.15 + v(diff) / 2
bn vinn_source 0 v = 1.15 - v(diff) / 2
rp vinp_source vinp 50
rn vinn_source vinn 50
* package and pad capacitance at each input
cp vinp 0 1p
cn vinn 0 1p
