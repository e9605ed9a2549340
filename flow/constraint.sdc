current_design phase_gen

set period 25.0
set io_max 5.0
set io_min 0.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# slot and sync change on the falling edge, as the ring does
set data_inputs [get_ports {slot[*] sync}]
set_input_delay -clock clk -clock_fall -max $io_max $data_inputs
set_input_delay -clock clk -clock_fall -min $io_min $data_inputs

# rst_n is asynchronous and only clears the synchronizer, so it keeps a bound without a hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the switch drivers get the same 5 ns of each half period as the inputs
set_output_delay -clock clk -clock_fall -max $io_max [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
