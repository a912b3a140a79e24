current_design rimcalamp_cal

create_clock -name clk -period 50 [get_ports clk]

# a fifth of the period outside the block
set inputs [all_inputs -no_clocks]
set_input_delay -max 10 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# stand-ins for the level shifters' 5 V inverters and gates
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
