* Comparator: sampling switches with charge-cancelling dummies, StrongARM latch, SR latch
.include strongarm.spice
.include sr_latch.spice

.subckt comtaf_comparator inp inn clk_sample clk_sample_b clk_latch q vdd vss

* input switches, open while clk_sample is high
XMsamplep inp clk_sample gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ LVT because a standard PMOS is 43 kohm at 1.05 V in, 1.62 V supply; 3 um gives about 3 kohm there
XMsamplen inn clk_sample gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMsamplep

* Switch charge return
* A shorted PMOS on each input node turns on as its switch turns off and takes back the channel charge
* that the switch drops on the node. Without it the eight switches on a drain lift both drains by 10 to
* 40 mV as they open, each tap follows by its own fraction only, and every threshold moves by an amount
* that grows with its tap's distance from the drain.
XMreturnp inp clk_sample_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ 0.9 um left the smallest residue over the three corners in the clocked converter
XMreturnn inn clk_sample_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ matches XMreturnp
XMgatereturnp gate_p clk_sample_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest device, trims the gate side's share alike on both inputs
XMgatereturnn gate_n clk_sample_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMgatereturnp

Xlatch gate_p gate_n clk_latch xp xn vdd vss comtaf_strongarm

* The buffers give xp and xn the same load whatever the held state. Driven
* directly, a NAND input loads its node more while its other input is high,
* which favoured the previous decision by over 1 mV.
Xbufferp xp vss vss vdd vdd set_b sky130_fd_sc_hd__buf_1
Xbuffern xn vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_1
Xhold set_b reset_b q qb vdd vss comtaf_sr_latch

.ends
