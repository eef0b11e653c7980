Comtaf core headroom at the top tail code with full-scale input
.param vb=1.15
xc hp hn ib dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd 0 comtaf_core
vdd vdd 0 {vdd}
ib vdd ib 25u
rib vdd ib 10meg
vcm cm 0 {vb}
rp hp cmp 50
rn hn cmn 50
ep cmp cm vin 0 0.5
en cmn cm vin 0 -0.5
vin vin 0 0.2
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
