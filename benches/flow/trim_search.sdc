create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# the comparator decides a few ns after the falling edge that strobes it
set_input_delay -clock clk -clock_fall -max 5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# rst_n is asynchronous and its release passes the two synchroniser flip-flops, so it keeps a bound and no hold check
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the trim dac and the half-step cell settle for 75 ns before each strobe
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
