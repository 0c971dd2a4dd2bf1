# -----------------------------------------------------------------------------
# constraint.sdc  pa_ctrl timing: 250 MHz control clock
# -----------------------------------------------------------------------------
current_design pa_ctrl

# the top of the control-clock range (50 MHz nominal)
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# ports: a 4x buffer drives, the analog core's control inputs load
set async_inputs [get_ports {rst_n en test_en test_sel pwr[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# asynchronous inputs, synchronised in the RTL (rst_n asserts at once):
# bounded to one period, no hold check
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# registered enables into the analog core
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
