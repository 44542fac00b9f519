current_design sinc2

create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

# y is registered in the clock generator about 18 ns after clk rises at tt; 100 ns covers the slow corners
set_input_delay -clock clk -max 100 [get_ports y]
set_input_delay -clock clk -min 5 [get_ports y]

# rst_n, test and tsel are asynchronous to clk and each enters a two-flop synchroniser. Their wires to the
# first stage are bounded, and their hold is not checked.
set_input_delay -clock clk 0 [get_ports {rst_n test tsel}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n test tsel}]
set_false_path -hold -from [get_ports {rst_n test tsel}]

set_output_delay -clock clk -max 1000 [get_ports {dout[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] valid}]
