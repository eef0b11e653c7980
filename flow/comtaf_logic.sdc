# Timing constraints of comtaf_logic at 125 MS/s

# The comparators strobe on the rising edge, and every register here takes the falling edge
create_clock -name clk -period 8.0 -waveform {0.0 4.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads on the analog side
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {therm[*] rst_n}]
set_load 0.01 [all_outputs]

# Comparator words
# The strobe reaches the latches up to 1.32 ns after the rising edge (ss_cold
# clock-phase run), a comparator sets its SR latch on a 1 mV input within
# 2 ns of the strobe (the comparator bench's limit, 1.67 ns at the slowest
# crossing), and its buf_1 adds about 0.2 ns, so therm can move as late as
# 3.5 ns. The earliest change is taken as 0.2 ns.
set_input_delay -max 3.5 -clock clk [get_ports {therm[*]}]
set_input_delay -min 0.2 -clock clk [get_ports {therm[*]}]

# Outputs, launched on the falling edge
# The track-and-hold samples 0.4 ns after the next falling edge. We give the
# logic 3 ns from its edge, which leaves the analog side over 5 ns to settle.
# Trims: the offset DAC and the tail mirror settle within the cycle
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {offset_trim[*] tail_trim[*]}]
# Calibration switches: the input short and the reference settle within the cycle
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {cal_short cal_ref}]
# Code and flags leave the macro settled well ahead of the next falling edge
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {code[*] cal_done cal_error}]
# No output may change before the edge that launches it
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]

# Asynchronous reset
# rst_n clears the two-stage synchronizer directly and its release is retimed
# there, so only its wire delay to the synchronizer is bounded and it has no
# hold check. The input delay only keeps the port constrained.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
