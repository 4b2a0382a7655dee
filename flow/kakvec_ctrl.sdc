current_design kakvec_ctrl

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]

# PORTS
# The static pins and rst_n are ordinary inputs, at most 20 ns late and 0 ns early, so hold is
# checked with no credit from the driver outside.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
