# -----------------------------------------------------------------------------
# power.tcl  routed pa_ctrl power, clock running or stopped
# -----------------------------------------------------------------------------
# env: LIB (typical Liberty), NETLIST, SPEF, PERIOD (ns; 0 stops the clock)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pa_ctrl
read_spef $::env(SPEF)
if { $::env(PERIOD) > 0 } {
  create_clock -name clk -period $::env(PERIOD) [get_ports clk]
  set_propagated_clock [get_clocks clk]
}
# reset, EN, PWR and the test inputs hold still; a stopped clock is a still input
set_power_activity -input -density 0
report_power -digits 6
# design_power: internal, switching, leakage, total (W)
puts "power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
