current_design timing_gen

set period 312.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n asserts asynchronously and is released through the two-register synchroniser,
# so the port keeps a one-period bound and no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]

# the gain pins are asynchronous and pass a two-register synchroniser, so they get the
# same bound
set_max_delay -ignore_clock_latency -from [get_ports {gain[*]}] $period
set_false_path -hold -from [get_ports {gain[*]}]

# every phase line settles before the next rising edge
set_output_delay -max 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
