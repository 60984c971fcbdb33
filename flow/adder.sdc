# ------------------------------------------------------------------
# adder.sdc : arrival constraints of the adder blocks
# ------------------------------------------------------------------

# vclk serves only as the reference of the arrivals; ORFS reads the
# period from this line's text, so it stays a literal
create_clock -name vclk -period 5.0

set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
