* NAND set-reset latch, active-low inputs
.subckt comtaf_sr_latch set_b reset_b q qb vdd vss
Xset set_b qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xreset reset_b q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
.ends
