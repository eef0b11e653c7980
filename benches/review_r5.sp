Comtaf core headroom at the top tail code with full-scale input
.param vb=1.15

* Offset code, every bit set unless --at ocode=N: the whole correction on the P drain
.param ocode=63
.param b5={floor(ocode/32)} b4={floor(ocode/16)-2*floor(ocode/32)} b3={floor(ocode/8)-2*floor(ocode/16)}
.param b2={floor(ocode/4)-2*floor(ocode/8)} b1={floor(ocode/2)-2*floor(ocode/4)} b0={ocode-2*floor(ocode/2)}

xc hp hn ib dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ off5 off4 off3 off2 off1 off0 offb5 offb4 offb3 offb2 offb1 offb0
+ vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd 0 comtaf_core
vdd vdd 0 {vdd}
ib vdd ib 25u
rib vdd ib 10meg
vcm cm 0 {vb}
rp hp cmp 50
rn hn cmn 50
ep cmp cm vin 0 0.5
en cmn cm vin 0 -0.5
vin vin 0 0.2

voff5 off5 0 {vdd*b5}
voff4 off4 0 {vdd*b4}
voff3 off3 0 {vdd*b3}
voff2 off2 0 {vdd*b2}
voff1 off1 0 {vdd*b1}
voff0 off0 0 {vdd*b0}
voffb5 offb5 0 {vdd*(1-b5)}
voffb4 offb4 0 {vdd*(1-b4)}
voffb3 offb3 0 {vdd*(1-b3)}
voffb2 offb2 0 {vdd*(1-b2)}
voffb1 offb1 0 {vdd*(1-b1)}
voffb0 offb0 0 {vdd*(1-b0)}

.control
set num_threads=1
let worst_tail = 10
let worst_pair = 10
let worst_drop = 0
foreach level 0.2 -0.2 0
  alter vin dc = $level
  op
  let tail_margin = v(xc.ts4) - @m.xc.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_drop = v(xc.tail) - v(xc.ts4)
  let p_margin = v(dp) - v(xc.tail) - @m.xc.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let n_margin = v(dn) - v(xc.tail) - @m.xc.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let iss = @m.xc.xmp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xc.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "input $level: tail $&v(xc.tail) V, bit-4 source Vds - Vdsat $&tail_margin V, switch drop $&switch_drop V, P pair margin $&p_margin V, N pair margin $&n_margin V, ISS $&iss A"
  let worst_tail = min(worst_tail, tail_margin)
  let worst_pair = min(worst_pair, min(p_margin, n_margin))
  let worst_drop = max(worst_drop, switch_drop)
  setplot const
  let worst_tail = worst_tail
  destroy all
end
echo "tail_margin_v = $&worst_tail"
echo "pair_margin_v = $&worst_pair"
echo "switch_drop_v = $&worst_drop"
.endc
.end
