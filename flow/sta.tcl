# -----------------------------------------------------------------------------
# sta.tcl  routed pa_ctrl at one corner with a 5% derate
# -----------------------------------------------------------------------------
# env: LIB (Liberty), NETLIST, SPEF, SDC
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pa_ctrl
read_spef $::env(SPEF)
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
