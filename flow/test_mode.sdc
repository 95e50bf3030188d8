current_design test_mode

create_clock -name tck -period 1000 [get_ports tck]
create_clock -name sense -period 1667 [get_ports sense]

# the sensed output runs free of the tester clock
set_clock_groups -asynchronous -group [get_clocks tck] -group [get_clocks sense]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the tester strobes tdo 200 ns ahead of the next tck rise and needs no hold past the edge
set_output_delay -clock tck -max 200 [get_ports tdo]
set_output_delay -clock tck -min 0 [get_ports tdo]

# test is asynchronous to both clocks, so only its spread to the registers is bounded
set_max_delay 20 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]
