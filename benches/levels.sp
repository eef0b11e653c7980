Comtaf thermometer word at the centre of every code, trims at the tt calibration's codes
.param per=8n
.include circuits/comtaf_adc.spice

* offset code 15, tail code 21 (the whole-converter calibration at tt), half steps on
xadc vinp vinn vcm ibias clk
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ 0 vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd vdd 0 comtaf_adc

vdd vdd 0 {vdd}
ibias vdd ibias 25u
ribias vdd ibias 10meg
vclk clk_source 0 pulse(0 {vdd} {-0.05n} 100p 100p {per/2-100p} {per})
rclk clk_source clk 50
vvcm vcm_source 0 1.15
rvcm vcm_source vcm 50

* code k's centre, -187.5 + 25 k mV, from 1 ns after the strobe that starts cycle k
bdiff diff 0 v = -0.1875 + 0.025 * min(15, max(0, floor((time - 1n) / {per})))
bp vinp_source 0 v = 1.15 + v(diff) / 2
bn vinn_source 0 v = 1.15 - v(diff) / 2
rp vinp_source vinp 50
rn vinn_source vinn 50
cp vinp 0 1p
cn vinn 0 1p

.control
set num_threads=1
save v(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
tran 1n 138n

* code k is sampled in cycle k and strobed at the start of cycle k + 1; read it 4 ns later
let half = v(vdd)[0] / 2
let wrong = 0
let code = 0
while code lt 16
  let moment = (code + 1) * 8e-9 + 4e-9
  let bit = 0
  while bit lt 15
    meas tran level find v(therm$&bit) at=$&moment
    let want = code gt bit
    let got = level gt half
    if want ne got
      let wrong = wrong + 1
      echo "code $&code bit $&bit wrong"
    end
    let bit = bit + 1
  end
  let code = code + 1
end
echo "wrong_bits = $&wrong"
.endc
.end
