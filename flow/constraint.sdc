# Conversion control timing

current_design fractia_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n comp dark[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
