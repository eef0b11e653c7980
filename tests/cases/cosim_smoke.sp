comtaf_logic co-simulation smoke test

* Run from the project root after "make cosim". The thermometer bits come from
* a crude converter made of B sources. Bit 7 is high while the offset code
* exceeds 39.5 + 0.4 x (tail code - 16), and bit 14 is high while cal_ref is up
* and the tail code is below 21.5. Bits 0 to 6 are tied high and 8 to 13 low.
*
* The offset search runs at tail code 16 and so tries 32, 48, 40, 36, 38 and 39,
* ending on 39 at edge 28. The reference check sees bit 14 high at tail code 0
* and starts the gain search at edge 44. It tries 16, 24, 20, 22 and 21, five
* cycles a trial, and ends on 21 at edge 69. Its check tries 23, two above the
* kept last trial, where bit 14 is low as it must be. The model has no tail
* settling, so the longer trials leave these codes as they were. Tail code 21
* moves the offset threshold to 41.5. The touch-up starts at edge 78 in the
* window 35 to 42. It tries 39, 41 and 42, four cycles a trial, and ends on
* 41, and its check tries 40, where bit 7 is low as it must be. So we expect
* cal_done at edge 94, offset_trim 39 after the first search and 41 at the
* end, tail_trim 21, code 7 and no cal_error. The first rise of off3 comes at
* edge 12 (clock fall 15), when trial 48 is cleared and 40 is written.

.param vdd=1.8
.model comtaf_logic_lib d_cosim simulation="build/cosim/comtaf_logic.so" delay=10p
.include benches/logic_xspice.inc

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 22n 0 22.1n {vdd})

* Trim codes seen by the model
bofcode offcode 0 v = (v(off0) + 2*v(off1) + 4*v(off2) + 8*v(off3) + 16*v(off4) + 32*v(off5)) / {vdd}
btlcode tailcode 0 v = (v(tail0) + 2*v(tail1) + 4*v(tail2) + 8*v(tail3) + 16*v(tail4)) / {vdd}
bcode outcode 0 v = (v(acode0) + 2*v(acode1) + 4*v(acode2) + 8*v(acode3)) / {vdd}
abridge_code [code0 code1 code2 code3] [acode0 acode1 acode2 acode3] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Converter model
b7 t7_raw 0 v = (v(offcode) - 0.4*(v(tailcode) - 16) > 39.5) ? {vdd} : 0
b14 t14_raw 0 v = (v(cal_ref) > {vdd/2} && v(tailcode) < 21.5) ? {vdd} : 0
r7 t7_raw therm7 1k
c7 therm7 0 10f
r14 t14_raw therm14 1k
c14 therm14 0 10f

* Fixed lower bits
vlow0 therm0 0 {vdd}
vlow1 therm1 0 {vdd}
vlow2 therm2 0 {vdd}
vlow3 therm3 0 {vdd}
vlow4 therm4 0 {vdd}
vlow5 therm5 0 {vdd}
vlow6 therm6 0 {vdd}
vhigh8 therm8 0 0
vhigh9 therm9 0 0
vhigh10 therm10 0 0
vhigh11 therm11 0 0
vhigh12 therm12 0 0
vhigh13 therm13 0 0

xlogic clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ code0 code1 code2 code3 off0 off1 off2 off3 off4 off5 tail0 tail1 tail2 tail3 tail4
+ cal_short cal_ref cal_done cal_error vdd 0 comtaf_logic_xspice

.control
set num_threads=1

* d_cosim only warns about a missing library and runs on with its outputs at 0
fopen library build/cosim/comtaf_logic.so
if $library < 0
  echo "cosim_smoke: build/cosim/comtaf_logic.so is missing, run make cosim"
  quit 1
end
fclose $library

save clk rst_n cal_done cal_error cal_ref cal_short offcode tailcode outcode off3
tran 20p 860n

* Falling edge n after the release of rst_n is at 20.05 ns + n x 8 ns
meas tran done_time when v(cal_done)=0.9 rise=1
let done_cycle = floor((done_time - 20.05e-9) / 8e-9)
meas tran ref_time when v(cal_ref)=0.9 rise=1
meas tran trim_delay trig v(clk) val=0.9 fall=15 targ v(off3) val=0.9 rise=1
let first_time = ref_time + 4e-9
meas tran offset_first find v(offcode) at=$&first_time
meas tran offset_trim find v(offcode) at=850n
meas tran tail_trim find v(tailcode) at=850n
meas tran code_end find v(outcode) at=850n
meas tran cal_error_end find v(cal_error) at=850n
echo "done_cycle = $&done_cycle"
let trim_delay_ps = trim_delay * 1e12
echo "clk_to_trim_ps = $&trim_delay_ps"
.endc

.end
