* Comparator: sampling switches, StrongARM latch, SR latch
.include strongarm.spice
.include sr_latch.spice

.subckt comtaf_comparator inp inn clk_sample clk_latch q vdd vss

* input switches, open while clk_sample is high
XMsamplep inp clk_sample gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ LVT because a standard PMOS is 43 kohm at 1.05 V in, 1.62 V supply; 3 um gives about 3 kohm there
XMsamplen inn clk_sample gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMsamplep

Xlatch gate_p gate_n clk_latch xp xn vdd vss comtaf_strongarm

* The buffers give xp and xn the same load whatever the held state. Driven
* directly, a NAND input loads its node more while its other input is high,
* which favoured the previous decision by over 1 mV.
Xbufferp xp vss vss vdd vdd set_b sky130_fd_sc_hd__buf_1
Xbuffern xn vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_1
Xhold set_b reset_b q qb vdd vss comtaf_sr_latch

.ends
