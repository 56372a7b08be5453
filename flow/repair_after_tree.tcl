# Timing repair after the clock tree, with the first delay buffer kept again
source $::env(VIOCLK_FLOW_DIR)/keep_delay_line.tcl
puts "delay line input on net [get_full_name [get_nets -of_objects [get_pins {u_monitor.u_delay.g_stage[0].u_buf/A}]]]"
repair_timing_helper
detailed_placement
check_placement -verbose
