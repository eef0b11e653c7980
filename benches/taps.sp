Comtaf core DC transitions at fixed trim codes
.param tcode=14 ocode=32
* the committed tap fractions are fitted to this run at tt by benches/fit_taps.py, at the tail code
* that the calibration picks at tt and with no offset correction (sign bit set, magnitude 0)
.param vb=1.15
xc hp hn ib dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ o5 o4 o3 o2 o1 o0 ob5 ob4 ob3 ob2 ob1 ob0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vdd 0 comtaf_core
vdd vdd 0 {vdd}
ib vdd ib 25u
vcm cm 0 {vb}
rp hp cmp 50
rn hn cmn 50
ep cmp cm vin 0 0.5
en cmn cm vin 0 -0.5
vin vin 0 0
.param b4t={floor(tcode/16)} b3t={floor(tcode/8)-2*floor(tcode/16)} b2t={floor(tcode/4)-2*floor(tcode/8)} b1t={floor(tcode/2)-2*floor(tcode/4)} b0t={tcode-2*floor(tcode/2)}
.param b5o={floor(ocode/32)} b4o={floor(ocode/16)-2*floor(ocode/32)} b3o={floor(ocode/8)-2*floor(ocode/16)} b2o={floor(ocode/4)-2*floor(ocode/8)} b1o={floor(ocode/2)-2*floor(ocode/4)} b0o={ocode-2*floor(ocode/2)}
vt4 t4 0 {vdd*b4t}
vt3 t3 0 {vdd*b3t}
vt2 t2 0 {vdd*b2t}
vt1 t1 0 {vdd*b1t}
vt0 t0 0 {vdd*b0t}
vtb4 tb4 0 {vdd*(1-b4t)}
vtb3 tb3 0 {vdd*(1-b3t)}
vtb2 tb2 0 {vdd*(1-b2t)}
vtb1 tb1 0 {vdd*(1-b1t)}
vtb0 tb0 0 {vdd*(1-b0t)}
vo5 o5 0 {vdd*b5o}
vo4 o4 0 {vdd*b4o}
vo3 o3 0 {vdd*b3o}
vo2 o2 0 {vdd*b2o}
vo1 o1 0 {vdd*b1o}
vo0 o0 0 {vdd*b0o}
vob5 ob5 0 {vdd*(1-b5o)}
vob4 ob4 0 {vdd*(1-b4o)}
vob3 ob3 0 {vdd*(1-b3o)}
vob2 ob2 0 {vdd*(1-b2o)}
vob1 ob1 0 {vdd*(1-b1o)}
vob0 ob0 0 {vdd*(1-b0o)}
.control
dc vin -0.25 0.25 0.0005
meas dc t0 when v(tn7)=v(dp)
meas dc t1 when v(tn6)=v(dp)
meas dc t2 when v(tn5)=v(dp)
meas dc t3 when v(tn4)=v(dp)
meas dc t4 when v(tn3)=v(dp)
meas dc t5 when v(tn2)=v(dp)
meas dc t6 when v(tn1)=v(dp)
meas dc t7 when v(dn)=v(dp)
meas dc t8 when v(dn)=v(tp1)
meas dc t9 when v(dn)=v(tp2)
meas dc t10 when v(dn)=v(tp3)
meas dc t11 when v(dn)=v(tp4)
meas dc t12 when v(dn)=v(tp5)
meas dc t13 when v(dn)=v(tp6)
meas dc t14 when v(dn)=v(tp7)
.endc
.end
