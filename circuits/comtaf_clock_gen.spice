* Comtaf clock phases from kit cells

.subckt comtaf_clock_gen clk cal_short clk_latch clk_sample in_on in_on_b sh_on sh_on_b vdd vss

* Receiver
xrx clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_2

* Strobe
* The delay cell holds the strobe back behind the sampling phase at every corner
xdl clk_int vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s15_1
xdrl clk_late vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4

* Comparator input switches
* OR with the strobe: the switches open ahead of the strobe and close only after the latches are back in reset
xor clk_int clk_latch vss vss vdd vdd sample_int sky130_fd_sc_hd__or2_1
xdrs sample_int vss vss vdd vdd clk_sample sky130_fd_sc_hd__clkbuf_4

* Track phase
* Tracking starts about 0.4 ns after the strobe and the hold starts about 0.4 ns after clk falls
xdt clk_int vss vss vdd vdd clk_track sky130_fd_sc_hd__dlygate4sd1_1
xcs cal_short vss vss vdd vdd cal_short_b sky130_fd_sc_hd__inv_2
xin clk_track cal_short_b vss vss vdd vdd in_on_b sky130_fd_sc_hd__nand2_2
xini in_on_b vss vss vdd vdd in_on sky130_fd_sc_hd__inv_2
xsh clk_track cal_short vss vss vdd vdd sh_on_b sky130_fd_sc_hd__nand2_2
xshi sh_on_b vss vss vdd vdd sh_on sky130_fd_sc_hd__inv_2

* Estimated wire loads
* The strobe and the switch phase run past all 15 comparators
cwl clk_latch vss 60f
cws clk_sample vss 60f
cwi in_on vss 10f
cwib in_on_b vss 10f
.ends comtaf_clock_gen
