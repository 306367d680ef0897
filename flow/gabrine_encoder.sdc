current_design gabrine_encoder

create_clock -name clk_logic -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_logic]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set therm [get_ports {therm[*]}]
set code [get_ports {code[*] valid}]

# drivers and loads at the core's edge
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $therm
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports pd]
set_load 0.01 $code

# the drawn slice's latch settles 4.2 ns after the rising edge at 5 mV and ss_cold, later than
# the 2.5 ns that the comparator is meant to reach, and holds until the next decision;
# the falling edge captures it
set_input_delay -clock clk_logic -max 4.2 $therm
set_input_delay -clock clk_logic -min 0.0 $therm

# the codes leave the macro registered, half a period is left to the reader
set_output_delay -clock clk_logic -max 5.0 $code
set_output_delay -clock clk_logic -min 0.0 $code

# pd is asynchronous, and its release reaches the registers while the clock gate
# still holds clk_logic low, so removal is not checked and recovery keeps a bound
set_input_delay -clock clk_logic 0.0 [get_ports pd]
set_max_delay 5.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
