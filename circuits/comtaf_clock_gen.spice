* Comtaf clock phases from kit cells

.subckt comtaf_clock_gen clk cal_short clk_latch clk_sample in_on in_on_b sh_on sh_on_b vdd vss

* Receiver
xrx clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_2

* Strobe
* The delay cell holds the strobe 144 ps (ff_hot) to 375 ps (ss_cold) behind the switch phase in the whole
* converter, so the comparator inputs are isolated before the latches kick
xdl clk_int vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s25_1
xdrl clk_late vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4

* Comparator input switches
* OR with the strobe: the switches open ahead of the strobe and close only after the latches are back in
* reset. The driver is large because the 30 switch gates and the latches' kick would otherwise hold the
* phase back until after the strobe.
xor clk_int clk_latch vss vss vdd vdd sample_int sky130_fd_sc_hd__or2_2
xdrs sample_int vss vss vdd vdd clk_sample sky130_fd_sc_hd__clkbuf_16

* Track phase
* Taken from the strobe, so tracking starts just after it and the hold about 1.1 ns after clk falls (tt)
xdt clk_latch vss vss vdd vdd clk_track sky130_fd_sc_hd__buf_2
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
