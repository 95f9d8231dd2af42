current_design sinc3

set period 976.5625
set input_max [expr {0.05 * $period}]
set output_max [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# the comparator's output flip-flop moves bit_in just after the falling edge; the
# maximum also covers that edge at 52 % of the period
set_input_delay -clock clk -clock_fall -max $input_max [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports bit_in]

set_input_delay -clock clk -max $input_max [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
