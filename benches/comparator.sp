Comtaf comparator: decision delay, power, input capacitance, kickback, memory

* Input common mode of the slow, typical and fast corners, keyed by the supply
.param vcm = {vdd < 1.7 ? 1.05 : (vdd > 1.9 ? 1.9 : 1.5)}
.param rinp = 900
.param rinn = 900
.param lag = 0.15n
.param return_open = 0.13n
.param return_close = 0.09n

* supplies
vcore vdd_core 0 {vdd}
vclock vdd_clock 0 {vdd}
vreference vdd_reference 0 {vdd}
vload vdd_load 0 {vdd}

* clocks: 125 MHz, 100 ps edges, 50 ohm, kit buffers
* clk_sample rises 100 ps before clk_latch and falls 150 ps after it. clk_sample_b is its complement and
* leads its rising edge by 130 ps and its falling edge by 90 ps, as the clock generator does at tt.
vlatch latch_source 0 pulse(0 {vdd} 4n 0.1n 0.1n 3.9n 8n)
vsample sample_source 0 pulse(0 {vdd} 3.9n 0.1n 0.1n {4n + lag} 8n)
vsampleb sampleb_source 0 pulse({vdd} 0 {3.9n - return_open} 0.1n 0.1n {4n + lag + return_open - return_close} 8n)
rlatch latch_source latch_in 50
rsample sample_source sample_in 50
rsampleb sampleb_source sampleb_in 50
xlatch1 latch_in 0 0 vdd_clock vdd_clock latch_mid sky130_fd_sc_hd__buf_2
xlatch2 latch_mid 0 0 vdd_clock vdd_clock clk_latch sky130_fd_sc_hd__buf_4
xsample1 sample_in 0 0 vdd_clock vdd_clock sample_mid sky130_fd_sc_hd__buf_2
xsample2 sample_mid 0 0 vdd_clock vdd_clock clk_sample sky130_fd_sc_hd__buf_4
xsampleb1 sampleb_in 0 0 vdd_clock vdd_clock sampleb_mid sky130_fd_sc_hd__buf_2
xsampleb2 sampleb_mid 0 0 vdd_clock vdd_clock clk_sample_b sky130_fd_sc_hd__buf_4

* unloaded copies of the clock chains, subtracted to get the comparator's clock load
vlatchref latchref_source 0 pulse(0 {vdd} 4n 0.1n 0.1n 3.9n 8n)
vsampleref sampleref_source 0 pulse(0 {vdd} 3.9n 0.1n 0.1n {4n + lag} 8n)
vsamplebref samplebref_source 0 pulse({vdd} 0 {3.9n - return_open} 0.1n 0.1n {4n + lag + return_open - return_close} 8n)
rlatchref latchref_source latchref_in 50
rsampleref sampleref_source sampleref_in 50
rsamplebref samplebref_source samplebref_in 50
xlatchref1 latchref_in 0 0 vdd_reference vdd_reference latchref_mid sky130_fd_sc_hd__buf_2
xlatchref2 latchref_mid 0 0 vdd_reference vdd_reference latchref_out sky130_fd_sc_hd__buf_4
xsampleref1 sampleref_in 0 0 vdd_reference vdd_reference sampleref_mid sky130_fd_sc_hd__buf_2
xsampleref2 sampleref_mid 0 0 vdd_reference vdd_reference sampleref_out sky130_fd_sc_hd__buf_4
xsamplebref1 samplebref_in 0 0 vdd_reference vdd_reference samplebref_mid sky130_fd_sc_hd__buf_2
xsamplebref2 samplebref_mid 0 0 vdd_reference vdd_reference samplebref_out sky130_fd_sc_hd__buf_4

* inputs
* Differential input a strobe (mV): -300, +1, +300, -1, +10, -10, -10, -10, -10,
* each applied 3.2 ns before its strobe. Single-ended 10 mV steps at 58 ns (inp,
* down) and 66 ns (inn, up) measure the input capacitance.
vcommon cm 0 {vcm}
vhalfp inp_half cm pwl(0n -0.15 8.8n -0.15 8.9n 0.0005 16.8n 0.0005 16.9n 0.15 24.8n 0.15 24.9n -0.0005 32.8n -0.0005 32.9n 0.005 40.8n 0.005 40.9n -0.005)
vhalfn cm inn_half pwl(0n -0.15 8.8n -0.15 8.9n 0.0005 16.8n 0.0005 16.9n 0.15 24.8n 0.15 24.9n -0.0005 32.8n -0.0005 32.9n 0.005 40.8n 0.005 40.9n -0.005)
vstepp inp_source inp_half pwl(0 0 58n 0 58.05n -0.01)
vstepn inn_source inn_half pwl(0 0 66n 0 66.05n 0.01)
rsourcep inp_source inp_resistor {rinp}
rsourcen inn_source inn_resistor {rinn}
vsensep inp_resistor inp 0
vsensen inn_resistor inn 0

* comparator and its load
xdut inp inn clk_sample clk_sample_b clk_latch q vdd_core 0 comtaf_comparator
xqload q 0 0 vdd_load vdd_load qload sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(vdd_core) v(clk_latch) v(clk_sample) v(q) i(vsensep) i(vsensen) i(vcore) i(vclock) i(vreference)

* run with the capacitance steps
tran 5p 72n
let supply = v(vdd_core)[0]
let half = supply / 2

* edge timing at the comparator pins
meas tran latch_rise when v(clk_latch)=$&half rise=1
meas tran sample_rise when v(clk_sample)=$&half rise=1
meas tran latch_fall when v(clk_latch)=$&half fall=1
meas tran sample_fall when v(clk_sample)=$&half fall=1
let sample_lead_ps = (latch_rise - sample_rise) * 1e12
let sample_lag_ps = (sample_fall - latch_fall) * 1e12

* decisions 3.5 ns after each strobe; strobes 1 and 3 follow a 300 mV decision of the other sign
let expected = 0 * vector(9)
let expected[1] = 1
let expected[2] = 1
let expected[4] = 1
let wrong_decisions = 0
let memory_errors = 0
let k = 0
while k lt 9
  let tread = 4n + k * 8n + 3.5n
  meas tran qread find v(q) at=$&tread
  let decided = qread gt half
  if decided ne expected[k]
    let wrong_decisions = wrong_decisions + 1
    if k eq 1
      let memory_errors = memory_errors + 1
    end
    if k eq 3
      let memory_errors = memory_errors + 1
    end
  end
  let k = k + 1
end

* delays from the clk_latch edge to q; a missing edge leaves 1000 ns
let delay_rise_1mv = 1u
let delay_fall_1mv = 1u
let delay_rise_10mv = 1u
let delay_fall_10mv = 1u
meas tran delay_rise_1mv trig v(clk_latch) val=$&half rise=2 targ v(q) val=$&half td=12n rise=1
meas tran delay_fall_1mv trig v(clk_latch) val=$&half rise=4 targ v(q) val=$&half td=28n fall=1
meas tran delay_rise_10mv trig v(clk_latch) val=$&half rise=5 targ v(q) val=$&half td=36n rise=1
meas tran delay_fall_10mv trig v(clk_latch) val=$&half rise=6 targ v(q) val=$&half td=44n fall=1
let delay_1mv_ns = 1e9 * (delay_rise_1mv * (delay_rise_1mv gt delay_fall_1mv) + delay_fall_1mv * (delay_rise_1mv le delay_fall_1mv))
let delay_10mv_ns = 1e9 * (delay_rise_10mv * (delay_rise_10mv gt delay_fall_10mv) + delay_fall_10mv * (delay_rise_10mv le delay_fall_10mv))

* power over five whole cycles
meas tran core_current avg i(vcore) from=8n to=48n
meas tran clock_current avg i(vclock) from=8n to=48n
meas tran reference_current avg i(vreference) from=8n to=48n
let core_uw = -1e6 * supply * core_current
let clock_load_uw = -1e6 * supply * (clock_current - reference_current)
let power_uw = core_uw + clock_load_uw

meas tran step_charge_p integ i(vsensep) from=58n to=59.8n
meas tran step_charge_n integ i(vsensen) from=66n to=67.8n
set step_charge_p = "$&step_charge_p"
set step_charge_n = "$&step_charge_n"

print sample_lead_ps sample_lag_ps wrong_decisions memory_errors delay_1mv_ns delay_10mv_ns core_uw clock_load_uw power_uw

* same run without the steps
* The difference of the two runs is the step's own charge, free of the slow
* recovery current that the input draws after each reconnection.
alter @vstepp[pwl] = [ 0 0 72n 0 ]
alter @vstepn[pwl] = [ 0 0 72n 0 ]
tran 5p 68n
meas tran base_charge_p integ i(vsensep) from=58n to=59.8n
meas tran base_charge_n integ i(vsensen) from=66n to=67.8n
let cin_p_ff = 1e15 * ($step_charge_p - base_charge_p) / (-0.01)
let cin_n_ff = 1e15 * ($step_charge_n - base_charge_n) / 0.01

* kickback into each input, strobes 5 and 6 (-10 mV, input unchanged after them)
let kick_strobe_p_fc = 0
let kick_strobe_n_fc = 0
let kick_reconnect_p_fc = 0
let kick_reconnect_n_fc = 0
let k = 5
while k lt 7
  let ta = 4n + k * 8n - 0.3n
  let tb = 4n + k * 8n + 3.9n
  let tc = 4n + k * 8n + 7.5n
  meas tran kick_strobe_p integ i(vsensep) from=$&ta to=$&tb
  meas tran kick_strobe_n integ i(vsensen) from=$&ta to=$&tb
  meas tran kick_reconnect_p integ i(vsensep) from=$&tb to=$&tc
  meas tran kick_reconnect_n integ i(vsensen) from=$&tb to=$&tc
  if abs(kick_strobe_p) gt abs(kick_strobe_p_fc * 1e-15)
    let kick_strobe_p_fc = kick_strobe_p * 1e15
  end
  if abs(kick_strobe_n) gt abs(kick_strobe_n_fc * 1e-15)
    let kick_strobe_n_fc = kick_strobe_n * 1e15
  end
  if abs(kick_reconnect_p) gt abs(kick_reconnect_p_fc * 1e-15)
    let kick_reconnect_p_fc = kick_reconnect_p * 1e15
  end
  if abs(kick_reconnect_n) gt abs(kick_reconnect_n_fc * 1e-15)
    let kick_reconnect_n_fc = kick_reconnect_n * 1e15
  end
  let k = k + 1
end
print cin_p_ff cin_n_ff kick_strobe_p_fc kick_strobe_n_fc kick_reconnect_p_fc kick_reconnect_n_fc
.endc
.end
