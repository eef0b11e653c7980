Comtaf full-scale ramp at 125 MS/s after calibration
.param per=8n
.param ramp_start={69.5*per+0.6n} ramp_stop={ramp_start+320*per} stop={394*per}
.include benches/converter.inc
.model comtaf_logic_lib d_cosim simulation="$ROOT/build/cosim/comtaf_logic.so" delay=10p

* Ramp, -200 mV to +200 mV in 1.25 mV steps, one a sample, so each clocked transition is found to 0.05 LSB
vstim stim 0 pwl(0 -0.2 {ramp_start} -0.2 {ramp_stop} 0.2 {stop} 0.2)

.control
set num_threads=1

* d_cosim only warns about a missing library and runs on with its outputs at 0
fopen library $ROOT/build/cosim/comtaf_logic.so
if $library < 0
  echo "converter bench: the d_cosim library is missing, run make cosim"
  quit 1
end
fclose $library

save v(xadc.hp) v(xadc.hn) v(xadc.clk_latch) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_error) v(off0) v(off1) v(off2) v(off3) v(off4) v(off5) v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(rst_n) i(vdd) v(diff) v(xadc.in_on)
tran 1n 3152n
set wr_vecnames
set wr_singlescale
let held = v(xadc.hp) - v(xadc.hn)
let supply = -i(vdd)
wrdata wave.txt held v(xadc.clk_latch) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_error) v(off0) v(off1) v(off2) v(off3) v(off4) v(off5) v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(rst_n) supply v(diff) v(xadc.in_on)
.endc
.end
