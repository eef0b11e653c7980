* Comtaf clock phases from kit cells

.subckt comtaf_clock_gen clk cal_short clk_latch clk_sample clk_sample_b in_on in_on_b sh_on sh_on_b vdd vss

* Receiver
xrx clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_2

* Strobe
* The strobe starts a delay cell after clk rises, so the comparator inputs are isolated before the latches
* kick, and lasts three delay stages or until clk falls. The short strobe resets the latches and reconnects
* their inputs early, so the drains have time to settle before the next one. Each stage is reset by
* clk_late, so a slow chain can never reach into the next cycle. The stages use clkdlybuf4s50: the kit's
* dlygate4sd3 fails the simulator's model check at ss and comes out three times too fast there.
xdl clk_int vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s25_1
xd1 clk_late vss vss vdd vdd delayed1 sky130_fd_sc_hd__clkdlybuf4s50_1
xe1 delayed1 clk_late vss vss vdd vdd end1 sky130_fd_sc_hd__and2_1
xd2 end1 vss vss vdd vdd delayed2 sky130_fd_sc_hd__clkdlybuf4s50_1
xe2 delayed2 clk_late vss vss vdd vdd end2 sky130_fd_sc_hd__and2_1
xd3 end2 vss vss vdd vdd delayed3 sky130_fd_sc_hd__clkdlybuf4s50_1
xe3 delayed3 clk_late vss vss vdd vdd clk_end sky130_fd_sc_hd__and2_1
xlat clk_end clk_late clk_int vss vss vdd vdd latch_int sky130_fd_sc_hd__and3b_1
xdrl latch_int vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4

* Comparator input switches
* Open from clk rising until the strobe ends, so they close only after the latches are back in reset.
* The complementary phase drives the charge-return devices. It is built one gate shorter, so it leads the
* switch phase, by about 130 ps as the switches open at tt and by as little as 12 ps as they close at the
* fast, cold corners; the two cross-coupled inverters keep the lead from growing, and the return devices
* are sized for it.
xwin clk_end clk_int vss vss vdd vdd window sky130_fd_sc_hd__and2b_1
xor clk_latch window vss vss vdd vdd sample_int sky130_fd_sc_hd__or2_2
xdrs sample_int vss vss vdd vdd clk_sample sky130_fd_sc_hd__clkbuf_16
xnor clk_latch window vss vss vdd vdd sample_int_b sky130_fd_sc_hd__nor2_2
xdrsb sample_int_b vss vss vdd vdd clk_sample_b sky130_fd_sc_hd__clkbuf_16
xalign clk_sample vss vss vdd vdd clk_sample_b sky130_fd_sc_hd__inv_4
xalignb clk_sample_b vss vss vdd vdd clk_sample sky130_fd_sc_hd__inv_4

* Track phase
* From the first delay stage, after the strobe, to clk falling, so the hold starts at the falling edge
* and the sample strobed at a rising edge is the one held since the falling edge before it
xtr clk_int end1 vss vss vdd vdd track_int sky130_fd_sc_hd__and2_1
xdt track_int vss vss vdd vdd clk_track sky130_fd_sc_hd__buf_2
xcs cal_short vss vss vdd vdd cal_short_b sky130_fd_sc_hd__inv_2
xin clk_track cal_short_b vss vss vdd vdd in_on_b sky130_fd_sc_hd__nand2_2
xini in_on_b vss vss vdd vdd in_on sky130_fd_sc_hd__inv_2
xsh clk_track cal_short vss vss vdd vdd sh_on_b sky130_fd_sc_hd__nand2_2
xshi sh_on_b vss vss vdd vdd sh_on sky130_fd_sc_hd__inv_2

* Estimated wire loads
* The strobe and both switch phases run past all 15 comparators
cwl clk_latch vss 60f
cws clk_sample vss 60f
cwsb clk_sample_b vss 60f
cwi in_on vss 10f
cwib in_on_b vss 10f
.ends comtaf_clock_gen
