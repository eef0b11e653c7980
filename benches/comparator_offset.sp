Comtaf comparator: input-referred offset by bisection

.param vcm = {vdd < 1.7 ? 1.05 : (vdd > 1.9 ? 1.9 : 1.5)}
.param rinp = 900
.param rinn = 300
.param lag = 0.15n
.param return_open = 0.13n
.param return_close = 0.09n

vcore vdd_core 0 {vdd}
vclock vdd_clock 0 {vdd}

* clocks, strobes near 2.2 ns and 10.2 ns, clk_sample_b 130 and 90 ps ahead of clk_sample's edges
vlatch latch_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)
vsample sample_source 0 pulse(0 {vdd} 1.9n 0.1n 0.1n {4n + lag} 8n)
vsampleb sampleb_source 0 pulse({vdd} 0 {1.9n - return_open} 0.1n 0.1n {4n + lag + return_open - return_close} 8n)
rlatch latch_source latch_in 50
rsample sample_source sample_in 50
rsampleb sampleb_source sampleb_in 50
xlatch1 latch_in 0 0 vdd_clock vdd_clock latch_mid sky130_fd_sc_hd__buf_2
xlatch2 latch_mid 0 0 vdd_clock vdd_clock clk_latch sky130_fd_sc_hd__buf_4
xsample1 sample_in 0 0 vdd_clock vdd_clock sample_mid sky130_fd_sc_hd__buf_2
xsample2 sample_mid 0 0 vdd_clock vdd_clock clk_sample sky130_fd_sc_hd__buf_4
xsampleb1 sampleb_in 0 0 vdd_clock vdd_clock sampleb_mid sky130_fd_sc_hd__buf_2
xsampleb2 sampleb_mid 0 0 vdd_clock vdd_clock clk_sample_b sky130_fd_sc_hd__buf_4

* inputs: a 300 mV preset for the first strobe, then the trial value
vcommon cm 0 {vcm}
vpresetp preset_p cm pulse(-0.15 0 6.8n 0.1n 0.1n 100n 200n)
vpresetn cm preset_n pulse(-0.15 0 6.8n 0.1n 0.1n 100n 200n)
vtrialp inp_source preset_p dc 0
vtrialn preset_n inn_source dc 0
rsourcep inp_source inp {rinp}
rsourcen inn_source inn {rinn}

xdut inp inn clk_sample clk_sample_b clk_latch q vdd_core 0 comtaf_comparator
xqload q 0 0 vdd_clock vdd_clock qload sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(q) v(vdd_core)

* One bisection for each preset sign, from +-20 mV in 10 halvings (39 uV).
* A bracket end never left means the threshold lies outside it, and both
* figures then read 1000 mV.
let threshold = vector(2)
let preset = vector(2)
let bracketed = 0 * vector(2)
let preset[0] = -0.15
let preset[1] = 0.15
let side = 0
while side lt 2
  let p = preset[side]
  alter @vpresetp[pulse] = [ $&p 0 6.8n 0.1n 0.1n 100n 200n ]
  alter @vpresetn[pulse] = [ $&p 0 6.8n 0.1n 0.1n 100n 200n ]
  let low = -0.02
  let high = 0.02
  let moved_low = 0
  let moved_high = 0
  let round = 0
  while round lt 10
    let middle = (low + high) / 2
    let half_trial = middle / 2
    alter vtrialp dc = $&half_trial
    alter vtrialn dc = $&half_trial
    tran 10p 13.5n
    let qend = v(q)[length(v(q)) - 1]
    set decided = 0
    if qend gt v(vdd_core)[0] / 2
      set decided = 1
    end
    destroy all
    if $decided eq 1
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    let round = round + 1
  end
  let threshold[side] = (low + high) / 2
  let bracketed[side] = moved_low * moved_high
  let side = side + 1
end

let offset_mv = 1e3 * (threshold[0] + threshold[1]) / 2
let hysteresis_mv = 1e3 * (threshold[0] - threshold[1])
if bracketed[0] * bracketed[1] eq 0
  let offset_mv = 1000
  let hysteresis_mv = 1000
end
print offset_mv hysteresis_mv
.endc
.end
