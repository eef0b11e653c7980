Comtaf strobe kickback on the top threshold, clocked converter without its logic
.param per=8n

* Trim codes and T14 from the linearity bench's DC search at each corner
* The supply tells the corner apart. A temperature check in the control block stops any other corner.
.param ocode=15
.param tcode={vdd < 1.7 ? 22 : (vdd > 1.9 ? 8 : 15)}
.param t14_linearity={vdd < 1.7 ? 0.17328 : (vdd > 1.9 ? 0.17599 : 0.17366)}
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
* Three cycles at each level from T14 - 2 LSB to T14 + 2 LSB, each change 1 ns after a rising clock edge.
* The bisection runs use the held level instead (mode 0).
vsteps steps 0 pwl(0 0.125 {3*per+1n} 0.125 {3*per+1.1n} 0.15 {6*per+1n} 0.15 {6*per+1.1n} 0.175
+ {9*per+1n} 0.175 {9*per+1.1n} 0.2 {12*per+1n} 0.2 {12*per+1.1n} 0.225)
vlevel level 0 0.175
vmode mode 0 1
bdiff diff 0 v = v(mode) * v(steps) + (1 - v(mode)) * v(level)
vvcm vcm_source 0 1.15
rvcm vcm_source vcm 50
bp vinp_source 0 v = 1.15 + v(diff) / 2
bn vinn_source 0 v = 1.15 - v(diff) / 2
rp vinp_source vinp 50
rn vinn_source vinn 50
cp vinp 0 1p
cn vinn 0 1p

* Probes
bdrain drain14 0 v = v(xadc.dn) - v(xadc.tp7)
bgate gate14 0 v = v(xadc.xcmp14.gate_p) - v(xadc.xcmp14.gate_n)
bheld held 0 v = v(xadc.hp) - v(xadc.hn)
vreference t14_reference 0 {t14_linearity}
btemp temperature 0 v = temper

.control
set num_threads=1

* Results are kept in the constants plot, because destroy takes each analysis with its vectors
let half = vector(1)
let dc_drain = vector(5)
let drain_before = vector(5)
let drain_strobe = vector(5)
let drain_after = vector(5)
let gate_strobe = vector(5)
let gate_after = vector(5)
let sample_lead = vector(1)
let off_lead = vector(1)
let track_lead = vector(1)
let decision = vector(5)
let t14_core_mv = vector(1)
let t14_reference_mv = vector(1)
let held_strobe = vector(5)
let bit = vector(1)

* Corner check
op
let half[0] = v(vdd) / 2
let t14_reference_mv[0] = v(t14_reference) * 1000
let wanted = 27
if v(vdd) lt 1.7
  let wanted = -40
end
if v(vdd) gt 1.9
  let wanted = 125
end
if abs(v(temperature) - wanted) gt 1
  echo "review_r1: the trim codes are set for tt, ss_cold and ff_hot only"
  quit 1
end
destroy all

* DC reference, clock high
* The hold node tracks and the comparator switches are open, so this is the core's own DC transfer.
alter vmode dc = 0
dc vlevel 0.12 0.23 0.0025
meas dc t14_core when v(drain14)=0
let index = 0
while index lt 5
  let level = 0.125 + 0.025 * index
  meas dc value find v(drain14) at=$&level
  let dc_drain[index] = value
  let index = index + 1
end
let t14_core_mv[0] = t14_core * 1000
destroy all

* Stepped input, three strobes at each level
alter vmode dc = 1
save v(clk) v(xadc.clk_latch) v(xadc.clk_sample) v(xadc.in_on) v(held) v(drain14) v(gate14) v(therm14)
tran 50p 130n
let index = 0
while index lt 5
  let edge = 3 * (index + 1)
  let strobe = -1
  meas tran strobe when v(xadc.clk_latch)=$&half rise=$&edge
  if strobe lt 0
    echo "review_r1: a strobe is missing from the transient"
    quit 1
  end
  meas tran rising when v(clk)=$&half rise=$&edge
  let early = rising - 0.1n
  let late = strobe + 0.1n
  let read = strobe + 7.7n
  meas tran value find v(drain14) at=$&early
  let drain_before[index] = value
  meas tran value find v(held) at=$&early
  let held_strobe[index] = value
  meas tran value find v(drain14) at=$&strobe
  let drain_strobe[index] = value
  meas tran value find v(drain14) at=$&late
  let drain_after[index] = value
  meas tran value find v(gate14) at=$&strobe
  let gate_strobe[index] = value
  meas tran value find v(gate14) at=$&late
  let gate_after[index] = value
  meas tran value find v(therm14) at=$&read
  let decision[index] = value gt half
  let index = index + 1
end

* Phases around the last strobe, against the strobe
* The PMOS switches pass about vdd - 0.15 V, so they are off only once clk_sample is well above half supply.
let off_level = 0.75 * half * 2
meas tran opening when v(xadc.clk_sample)=$&half rise=15
meas tran switch_off when v(xadc.clk_sample)=$&off_level rise=15
meas tran tracking when v(xadc.in_on)=$&half rise=15
let sample_lead[0] = (strobe - opening) * 1e12
let off_lead[0] = (strobe - switch_off) * 1e12
let track_lead[0] = (strobe - tracking) * 1e12
destroy all

echo "input (mV), held (mV), dn - tp7 (mV) at DC, 0.1 ns before clk rises, at the strobe, 0.1 ns after, comparator 14 gates (mV) at the strobe, 0.1 ns after, therm14"
let index = 0
while index lt 5
  let level_mv = 125 + 25 * index
  let held_mv = held_strobe[index] * 1000
  let dc_mv = dc_drain[index] * 1000
  let before_mv = drain_before[index] * 1000
  let strobe_mv = drain_strobe[index] * 1000
  let after_mv = drain_after[index] * 1000
  let gate_mv = gate_strobe[index] * 1000
  let gate_after_mv = gate_after[index] * 1000
  let bit = decision[index]
  echo "$&level_mv  $&held_mv  $&dc_mv  $&before_mv  $&strobe_mv  $&after_mv  $&gate_mv  $&gate_after_mv  $&bit"
  echo "held_mv_$&level_mv = $&held_mv"
  echo "drain_dc_mv_$&level_mv = $&dc_mv"
  echo "drain_before_mv_$&level_mv = $&before_mv"
  echo "drain_strobe_mv_$&level_mv = $&strobe_mv"
  echo "drain_after_mv_$&level_mv = $&after_mv"
  echo "gate_strobe_mv_$&level_mv = $&gate_mv"
  echo "gate_after_mv_$&level_mv = $&gate_after_mv"
  echo "therm14_$&level_mv = $&bit"
  let index = index + 1
end
echo "clk_sample at half supply $&sample_lead ps and at 0.75 vdd $&off_lead ps before the strobe, in_on at half supply $&track_lead ps before it (negative: after)"
echo "sample_lead_ps = $&sample_lead"
echo "switch_off_lead_ps = $&off_lead"
echo "track_lead_ps = $&track_lead"

* Bracket from the stepped run
let low = -1
let high = -1
let index = 0
while index lt 4
  if decision[index] eq 0
    if decision[index + 1] eq 1
      let low = 0.125 + 0.025 * index
      let high = low + 0.025
    end
  end
  let index = index + 1
end
if low lt 0
  echo "review_r1: therm14 has no single 0 to 1 step over the held levels"
  quit 1
end
let index = 0
let flips = 0
while index lt 4
  if decision[index] ne decision[index + 1]
    let flips = flips + 1
  end
  let index = index + 1
end
if flips ne 1
  echo "review_r1: therm14 is not monotonic over the held levels"
  quit 1
end

* Bisection on held levels, decision of the second strobe
alter vmode dc = 0
save v(xadc.clk_latch) v(therm14)
let round = 0
while round lt 6
  let middle = (low + high) / 2
  alter vlevel dc = $&middle
  tran 50p 26n
  let strobe = -1
  meas tran strobe when v(xadc.clk_latch)=$&half rise=2
  if strobe lt 0
    echo "review_r1: a strobe is missing from the transient"
    quit 1
  end
  let read = strobe + 7.7n
  meas tran value find v(therm14) at=$&read
  let bit[0] = value gt half
  destroy all
  if bit eq 1
    let high = middle
  else
    let low = middle
  end
  let round = round + 1
end
let t14_clocked_mv = (low + high) / 2 * 1000
let t14_shift_mv = t14_clocked_mv - t14_reference_mv
echo "T14 clocked $&t14_clocked_mv mV, linearity bench $&t14_reference_mv mV, core DC crossing of dn - tp7 $&t14_core_mv mV"
echo "t14_clocked_mv = $&t14_clocked_mv"
echo "t14_linearity_mv = $&t14_reference_mv"
echo "t14_core_dc_mv = $&t14_core_mv"
echo "t14_shift_mv = $&t14_shift_mv"
.endc
.end
