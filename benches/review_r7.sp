Comtaf drain settling after a full-scale step, clocked converter without its logic
.param per=8n

* Trim codes from the linearity bench's DC search at each corner
* The supply tells the corner apart. A temperature check in the control block stops any other corner.
.param ocode=15
.param tcode={vdd < 1.7 ? 22 : (vdd > 1.9 ? 8 : 15)}
.param o4={floor(ocode/16)} o3={floor(ocode/8)-2*floor(ocode/16)} o2={floor(ocode/4)-2*floor(ocode/8)}
.param o1={floor(ocode/2)-2*floor(ocode/4)} o0={ocode-2*floor(ocode/2)}
.param t4={floor(tcode/16)} t3={floor(tcode/8)-2*floor(tcode/16)} t2={floor(tcode/4)-2*floor(tcode/8)}
.param t1={floor(tcode/2)-2*floor(tcode/4)} t0={tcode-2*floor(tcode/2)}

.include circuits/comtaf_adc.spice
xadc vinp vinn vcm ibias clk
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ off4 off3 off2 off1 off0 tail4 tail3 tail2 tail1 tail0 cal_short cal_done vdd 0 comtaf_adc

* Supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 25u
ribias vdd ibias 10meg

* Clock, 50 ohm with 100 ps edges
* It starts high, so the operating point has the hold node tracking, and first rises at one period.
vclk clk_source 0 pulse({vdd} 0 {per/2-50p} 100p 100p {per/2-100p} {per})
rclk clk_source clk 50

* Trims held at the calibrated codes
voff4 off4 0 {vdd*o4}
voff3 off3 0 {vdd*o3}
voff2 off2 0 {vdd*o2}
voff1 off1 0 {vdd*o1}
voff0 off0 0 {vdd*o0}
vtail4 tail4 0 {vdd*t4}
vtail3 tail3 0 {vdd*t3}
vtail2 tail2 0 {vdd*t2}
vtail1 tail1 0 {vdd*t1}
vtail0 tail0 0 {vdd*t0}
vshort cal_short 0 0
vdone cal_done 0 {vdd}

* Input
* Each threshold gets one cycle at -FS, three at its ideal level T_k and three one LSB above, for k = 0, 3,
* 7, 11 and 14. Each change comes 1 ns after a rising clock edge.
vsteps diff 0 pwl(0 -0.2 9n -0.2 9.1n -0.175 33n -0.175 33.1n -0.15 57n -0.15 57.1n -0.2 65n -0.2 65.1n -0.1
+ 89n -0.1 89.1n -0.075 113n -0.075 113.1n -0.2 121n -0.2 121.1n 0 145n 0 145.1n 0.025 169n 0.025 169.1n -0.2
+ 177n -0.2 177.1n 0.1 201n 0.1 201.1n 0.125 225n 0.125 225.1n -0.2 233n -0.2 233.1n 0.175 257n 0.175
+ 257.1n 0.2)
vvcm vcm_source 0 1.15
rvcm vcm_source vcm 50
bp vinp_source 0 v = 1.15 + v(diff) / 2
bn vinn_source 0 v = 1.15 - v(diff) / 2
rp vinp_source vinp 50
rn vinn_source vinn 50
cp vinp 0 1p
cn vinn 0 1p

* Probes, each comparator's two inputs at the core
bcore0 core0 0 v = v(xadc.tn7) - v(xadc.dp)
bcore3 core3 0 v = v(xadc.tn4) - v(xadc.dp)
bcore7 core7 0 v = v(xadc.dn) - v(xadc.dp)
bcore11 core11 0 v = v(xadc.dn) - v(xadc.tp4)
bcore14 core14 0 v = v(xadc.dn) - v(xadc.tp7)
bheld held 0 v = v(xadc.hp) - v(xadc.hn)
btemp temperature 0 v = temper

.control
set num_threads=1

* Results are kept in the constants plot, because destroy takes each analysis with its vectors
let half = vector(1)
let thresholds = vector(5)
let thresholds[0] = 0
let thresholds[1] = 3
let thresholds[2] = 7
let thresholds[3] = 11
let thresholds[4] = 14
let stepped = vector(5)
let settled = vector(5)
let above = vector(5)
let held_stepped = vector(5)
let held_settled = vector(5)

* Corner check
op
let half[0] = v(vdd) / 2
let wanted = 27
if v(vdd) lt 1.7
  let wanted = -40
end
if v(vdd) gt 1.9
  let wanted = 125
end
if abs(v(temperature) - wanted) gt 1
  echo "review_r7: the trim codes are set for tt, ss_cold and ff_hot only"
  quit 1
end
destroy all

* Strobes 7j + 2 (first cycle at T_k), 7j + 4 (third) and 7j + 7 (third at T_k + 1 LSB)
save v(xadc.clk_latch) v(held) v(core0) v(core3) v(core7) v(core11) v(core14)
tran 50p 284n
let index = 0
while index lt 5
  let k = thresholds[index]
  let edge = 7 * index + 2
  let strobe = -1
  meas tran strobe when v(xadc.clk_latch)=$&half rise=$&edge
  if strobe lt 0
    echo "review_r7: a strobe is missing from the transient"
    quit 1
  end
  meas tran value find v(core$&k) at=$&strobe
  let stepped[index] = value
  let early = strobe - 0.5n
  meas tran value find v(held) at=$&early
  let held_stepped[index] = value
  let edge = 7 * index + 4
  let strobe = -1
  meas tran strobe when v(xadc.clk_latch)=$&half rise=$&edge
  if strobe lt 0
    echo "review_r7: a strobe is missing from the transient"
    quit 1
  end
  meas tran value find v(core$&k) at=$&strobe
  let settled[index] = value
  let early = strobe - 0.5n
  meas tran value find v(held) at=$&early
  let held_settled[index] = value
  let edge = 7 * index + 7
  let strobe = -1
  meas tran strobe when v(xadc.clk_latch)=$&half rise=$&edge
  if strobe lt 0
    echo "review_r7: a strobe is missing from the transient"
    quit 1
  end
  meas tran value find v(core$&k) at=$&strobe
  let above[index] = value
  let index = index + 1
end
destroy all

* The held input's own residue is read 0.5 ns before the strobe and printed apart, because the
* track-and-hold can leave part of the step and starts to track again near the strobe.
echo "k, comparator input at the strobe (mV) after -FS, settled, settled one LSB up, gain, residue (mV), residue at the input (mV), of which held input (mV)"
let worst = 0
let index = 0
while index lt 5
  let k = thresholds[index]
  let stepped_mv = stepped[index] * 1000
  let settled_mv = settled[index] * 1000
  let above_mv = above[index] * 1000
  let gain = (above[index] - settled[index]) / 0.025
  let residue_mv = stepped_mv - settled_mv
  let input_mv = residue_mv / gain
  let held_mv = (held_stepped[index] - held_settled[index]) * 1000
  if abs(input_mv) gt worst
    let worst = abs(input_mv)
  end
  echo "$&k  $&stepped_mv  $&settled_mv  $&above_mv  $&gain  $&residue_mv  $&input_mv  $&held_mv"
  echo "stepped_mv_$&k = $&stepped_mv"
  echo "settled_mv_$&k = $&settled_mv"
  echo "gain_$&k = $&gain"
  echo "residue_mv_$&k = $&residue_mv"
  echo "residue_input_mv_$&k = $&input_mv"
  echo "held_residue_mv_$&k = $&held_mv"
  let index = index + 1
end
echo "worst_residue_input_mv = $&worst"
.endc
.end
