* StrongARM latch, NMOS input
.subckt comtaf_strongarm inp inn clk xp xn vdd vss

* tail and bleeder
XMtail common clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow keeps the pair weakly driven; twice the width bought only 70 ps at ss_cold
* The bleeder sinks a few uA from the common node while the latch resets. Left
* floating, that node creeps up in subthreshold for the whole reset phase and
* drags about 0.7 uA out of each input through Cgs, which turns the 600 ohm
* difference between a drain and a tap into an offset.
XMbleed common vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks about 8 uA in reset, about 7 uW at tt

* input pair, four 5 um fingers each
XMinp dp inp common vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=4.6 as=5.2 pd=21.84 ps=32.08 $ 20 um2 sets the pair offset sigma to about 1.1 mV
XMinn dn inn common vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=4.6 as=5.2 pd=21.84 ps=32.08 $ matches XMinp

* cross-coupled pairs
XMlatchnp xp xn dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L = 0.25 keeps the 1 mV decision within 2 ns at ss_cold; L = 0.5 took 2.9 ns
XMlatchnn xn xp dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMlatchnp
XMlatchpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts last, after most of the gain, so minimum length costs little offset
XMlatchpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMlatchpp

* reset
XMresetxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges about 15 fF well within the 4 ns reset phase
XMresetxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMresetxp
XMresetdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, so no charge of the last decision remains
XMresetdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMresetdp

.ends
