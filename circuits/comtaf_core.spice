* Comtaf preamplifier core: tapped-load NMOS pair, tail DAC, offset DAC

* One load string
* Tap fractions are counted from vdd as shares of the string's drop (1 is the drain). The committed values come
* from `make taps`, which fits them to a DC run of the whole core at tt; the tap at 0.208 is left alone because
* the tail trim sets the top threshold against it. Segment lengths include the model's 345.8 ohm square of head
* resistance, so every segment has its intended total resistance at nominal width.
.subckt comtaf_tap_string vdd t7 t6 t5 t4 t3 t2 t1 d vss
+ rs=3440 a1=0.81309 a2=0.65966 a3=0.53281 a4=0.42749 a5=0.34000 a6=0.26750 a7=0.20800
.param rsq=56.72 rhead=58.72 dl=0.247
* 5.73 um poly keeps the head share low and the smallest segment near 220 ohm
x8 vdd t7 vss sky130_fd_pr__res_high_po_5p73 l={(a7*rs-rhead)/rsq-dl}
x7 t7 t6 vss sky130_fd_pr__res_high_po_5p73 l={((a6-a7)*rs-rhead)/rsq-dl}
x6 t6 t5 vss sky130_fd_pr__res_high_po_5p73 l={((a5-a6)*rs-rhead)/rsq-dl}
x5 t5 t4 vss sky130_fd_pr__res_high_po_5p73 l={((a4-a5)*rs-rhead)/rsq-dl}
x4 t4 t3 vss sky130_fd_pr__res_high_po_5p73 l={((a3-a4)*rs-rhead)/rsq-dl}
x3 t3 t2 vss sky130_fd_pr__res_high_po_5p73 l={((a2-a3)*rs-rhead)/rsq-dl}
x2 t2 t1 vss sky130_fd_pr__res_high_po_5p73 l={((a1-a2)*rs-rhead)/rsq-dl}
x1 t1 d vss sky130_fd_pr__res_high_po_5p73 l={((1-a1)*rs-rhead)/rsq-dl}
.ends comtaf_tap_string

.subckt comtaf_core hp hn ibias dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ off5 off4 off3 off2 off1 off0 off_b5 off_b4 off_b3 off_b2 off_b1 off_b0
+ tail4 tail3 tail2 tail1 tail0 tail_b4 tail_b3 tail_b2 tail_b1 tail_b0 centre vdd vss

* Input pair
* gm/ID = 8 at about 345 uA a side puts ISS/gm at 0.25 V; lvt buys 0.15 V of tail headroom at ss_cold with
* vcm = 1.15 V, and its larger VT spread only moves the offset, which is trimmed
xmp dp hp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xmn dn hn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* Loads, four strings a side
* Four 3.44 kohm strings make RL = 0.86 kohm; taps are tied across the strings of a side
xlp1 vdd tp7 tp6 tp5 tp4 tp3 tp2 tp1 dp vss comtaf_tap_string
xlp2 vdd tp7 tp6 tp5 tp4 tp3 tp2 tp1 dp vss comtaf_tap_string
xlp3 vdd tp7 tp6 tp5 tp4 tp3 tp2 tp1 dp vss comtaf_tap_string
xlp4 vdd tp7 tp6 tp5 tp4 tp3 tp2 tp1 dp vss comtaf_tap_string
xln1 vdd tn7 tn6 tn5 tn4 tn3 tn2 tn1 dn vss comtaf_tap_string
xln2 vdd tn7 tn6 tn5 tn4 tn3 tn2 tn1 dn vss comtaf_tap_string
xln3 vdd tn7 tn6 tn5 tn4 tn3 tn2 tn1 dn vss comtaf_tap_string
xln4 vdd tn7 tn6 tn5 tn4 tn3 tn2 tn1 dn vss comtaf_tap_string

* Bias reference
* The bench's 25 uA sets every DAC unit. The tail mirror devices are at half the length they had at
* first, which halves the gate area on the bias line and with it the time the line takes to recover when
* a bit switches and its unit's kick lands on the line: a 0-to-16 step of the tail code reads 5 mV off at
* the top comparator 12 ns later where it read 12 mV, and 0.7 mV at 24 ns
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* Tail, fixed part
* About 400 uA sets the bottom of the range; 24 units of 3.3/0.5, the tail array's unit
xmtf1 tf1 ibias vss vss sky130_fd_pr__nfet_01v8 w=79.2 l=0.5 nf=24 ad=11.5 as=12.4 pd=6.96 ps=14.1
* always on, to give the fixed part the same Vds as the switched bits
xstf tail vdd tf1 vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.04 as=2.09 pd=0.58 ps=8.36

* Tail DAC
* Binary-weighted steps of two units (about 33 uA against the reference's 5/0.5 at 25 uA), written as
* fingers of the drawn unit. The trim search picks codes 3 (slow and hot at 1.62 V, passives high) to 28
* (fast and cold at 1.98 V, passives high) over the corners and their crossings, which leaves three codes
* to spare at either end
xmt4 ts4 ibias vss vss sky130_fd_pr__nfet_01v8 w=105.6 l=0.5 nf=32 ad=15.3 as=16.3 pd=9.28 ps=16.5
xst4 tail tail4 ts4 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=0.58 ps=19.16
xmt3 ts3 ibias vss vss sky130_fd_pr__nfet_01v8 w=52.8 l=0.5 nf=16 ad=7.66 as=8.61 pd=4.64 ps=11.8
xst3 tail tail3 ts3 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.31 as=2.61 pd=0.58 ps=10.16
xmt2 ts2 ibias vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.5 nf=8 ad=3.83 as=4.78 pd=2.32 ps=9.5
xst2 tail tail2 ts2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmt1 ts1 ibias vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.5 nf=4 ad=1.91 as=2.87 pd=1.16 ps=8.34
xst1 tail tail1 ts1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmt0 ts0 ibias vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 nf=2 ad=0.957 as=1.91 pd=0.58 ps=7.76
xst0 tail tail0 ts0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
* Half steps
* A search leaves its residual on one side of the target, a whole step wide. Half a step of each DAC is
* switched in once calibration is done (centre high), which centres both residuals.
xmth th ibias vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xsth tail centre th vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoh osh ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoh dp centre osh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a switched-off bit's source node is pulled to vss so that it restarts cleanly
xsd4 ts4 tail_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd3 ts3 tail_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd2 ts2 tail_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd1 ts1 tail_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd0 ts0 tail_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Offset DAC
* Sign and magnitude, driven by the logic's offset-binary code c: from c = 32 up, c - 32 double units go
* into dp, and from c = 31 down, 31 - c double units go into dn. Only the correction flows in the loads.
* An offset-binary DAC keeps 31.5 units in each drain whatever its code, and that common current lifts the
* outer thresholds by up to 35 mV, more than the tail trim can take back at tt.
* Units of about 1.25 uA (W/L = 1/2 against the reference's 5/0.5), so a step is about 1 mV at the input with
* ISS near 700 uA and the range +-22 mV at ss_cold. L = 2 keeps the unit's current spread near 3 %, and
* each bit is one device as wide as its units, so its mismatch falls with its area as the drawn array's does.
xmo4 os4 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=32 ad=4.64 as=4.93 pd=9.28 ps=11.9
xmo3 os3 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22
xmo2 os2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9
xmo1 os1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
xmo0 os0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
* steering: bit k reaches dp through off_k and off5 in series, dn through off_b_k and off_b5, and is idle
* otherwise
xsp4 ps4 off4 os4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xss4 dp off5 ps4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsn4 ns4 off_b4 os4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsm4 dn off_b5 ns4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsp3 ps3 off3 os3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xss3 dp off5 ps3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn3 ns3 off_b3 os3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsm3 dn off_b5 ns3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp2 ps2 off2 os2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss2 dp off5 ps2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 ns2 off_b2 os2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsm2 dn off_b5 ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 ps1 off1 os1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss1 dp off5 ps1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 ns1 off_b1 os1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsm1 dn off_b5 ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp0 ps0 off0 os0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss0 dp off5 ps0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn0 ns0 off_b0 os0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsm0 dn off_b5 ns0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comtaf_core
