Comtaf thermometer word at the centre of every code, trims at the tt calibration's codes
.param per=8n
.include circuits/comtaf_adc.spice

* offset code 32, tail code 13 (the whole-converter calibration at tt), half steps on
* The last four samples check that these codes are still the calibration's: bit 7 must flip within
* 4 mV of zero and bit 14 within 8 mV of +175 mV, or stale_checks counts the miss.
xadc vinp vinn vcm ibias clk
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ vdd 0 0 0 0 0 0 vdd vdd 0 vdd 0 vdd vdd 0 comtaf_adc

vdd vdd 0 {vdd}
ibias vdd ibias 25u
ribias vdd ibias 10meg
vclk clk_source 0 pulse(0 {vdd} {-0.05n} 100p 100p {per/2-100p} {per})
rclk clk_source clk 50
vvcm vcm_source 0 1.15
rvcm vcm_source vcm 50

* code k's centre, -187.5 + 25 k mV, from 1 ns after the strobe that starts cycle k, then -4, +4, 167 and 183 mV
bcycle cycle 0 v = min(19, max(0, floor((time - 1n) / {per})))
bdiff diff 0 v = v(cycle) < 15.5 ? -0.1875 + 0.025 * v(cycle) :
+ (v(cycle) < 16.5 ? -0.004 : (v(cycle) < 17.5 ? 0.004 : (v(cycle) < 18.5 ? 0.167 : 0.183)))
bp vinp_source 0 v = 1.15 + v(diff) / 2
bn vinn_source 0 v = 1.15 - v(diff) / 2
rp vinp_source vinp 50
rn vinn_source vinn 50
cp vinp 0 1p
cn vinn 0 1p

.control
set num_threads=1
save v(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
tran 1n 170n

* sample k is taken in cycle k and strobed at the start of cycle k + 1; read it 4 ns later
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

* staleness: bit 7 at samples 16 and 17, bit 14 at samples 18 and 19
let stale = 0
let sample = 16
while sample lt 20
  let moment = (sample + 1) * 8e-9 + 4e-9
  let bit = 7
  if sample gt 17
    let bit = 14
  end
  meas tran level find v(therm$&bit) at=$&moment
  let want = sample eq 17 or sample eq 19
  let got = level gt half
  if want ne got
    let stale = stale + 1
    echo "sample $&sample bit $&bit reads $&got: the deck's trim codes are no longer the tt calibration's"
  end
  let sample = sample + 1
end
echo "stale_checks = $&stale"
.endc
.end
