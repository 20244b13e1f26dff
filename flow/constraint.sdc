# Channel logic timing
current_design huiband_logic

# host clock, 64 kHz
create_clock -name clk -period 15625 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The integrate-and-fire spikes clock the Gray counter. Spikes come at most every 1 us, and the
# counter reaches CLK only through the two-flop synchroniser.
create_clock -name spike -period 1000 [get_ports spike]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks spike]

# host inputs and outputs, a fifth of the period each
set_input_delay 3125 -clock clk [get_ports {rst_n range_b}]
set_output_delay 3125 -clock clk [get_ports {triclk valid count[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
