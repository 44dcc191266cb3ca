# trim controller constraints

current_design trim_ctrl

# clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# therm is valid 1.5 ns after the rising edge and changes no earlier than the next one
set therm_ports [get_ports {therm[*]}]
set_input_delay -max 1.5 -clock clk $therm_ports
set_input_delay -min 0.0 -clock clk $therm_ports

# tester inputs and reset
set tester_ports [get_ports {start slice[*] rst_n}]
set_input_delay -max 1.0 -clock clk $tester_ports
set_input_delay -min 0.0 -clock clk $tester_ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $therm_ports $tester_ports]

# trim pins and status
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
