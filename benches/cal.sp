Comtaf calibration, then slow ramps across the middle and the top transitions
.param per=8n
.param zero_start={79*per} zero_stop={95*per} top_stop={111*per} stop={115*per}
.include benches/converter.inc
.model comtaf_logic_lib d_cosim simulation="$ROOT/build/cosim/comtaf_logic.so" delay=10p

* -8 to +8 mV in 1 mV steps, then 163 to 187 mV in 1.5 mV steps, 16 samples each
vstim stim 0 pwl(0 -0.008 {zero_start} -0.008 {zero_stop} 0.008 {zero_stop+0.2n} 0.163 {top_stop} 0.187 {stop} 0.187)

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
tran 1n 920n
set wr_vecnames
set wr_singlescale
let held = v(xadc.hp) - v(xadc.hn)
let supply = -i(vdd)
wrdata wave.txt held v(xadc.clk_latch) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_error) v(off0) v(off1) v(off2) v(off3) v(off4) v(off5) v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(rst_n) supply v(diff) v(xadc.in_on)
.endc
.end
