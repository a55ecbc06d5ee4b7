# Sequencer constraints

# clock at 1.024 MHz
create_clock -name clk -period 976.5625 [get_ports clk]

# drive and load the ports to the analog core
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_output_delay 97.65625 -clock clk [all_outputs]

# derate every delay for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
