* Comtaf track-and-hold with calibration short

.subckt comtaf_th vinp vinn vcm hp hn in_on in_on_b sh_on sh_on_b vdd vss

* Input switches
* At ss_cold with a 1.62 V supply a standard NMOS is off at 1.15 V and a standard PMOS has little
* overdrive, so both are lvt. Their size balances tracking at ss_cold (a 200 mV peak holds at 199 mV)
* against the signal-dependent hold step at ff_hot (208 mV)
xnip vinp in_on hp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip vinp in_on_b hp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xnin vinn in_on hn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin vinn in_on_b hn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* Calibration short
* Both hold nodes go to vcm through equal gates; they only need to settle within one track phase
xnsp vcm sh_on hp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsp vcm sh_on_b hp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsn vcm sh_on hn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsn vcm sh_on_b hn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Hold capacitors
* 13 x 13 um of MIM is about 340 fF, three times the pair's gate, so the pair's Miller charge moves the held
* value by common mode mostly; kT/C is 0.11 mV rms a side
xchp hp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xchn hn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* Estimated wire loads
cwp hp vss 15f
cwn hn vss 15f
.ends comtaf_th
