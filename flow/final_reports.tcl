# Timing of the finished logic at each Liberty corner, for the flow bench

set report $::env(REPORTS_DIR)/6_vioclk_timing.rpt
set chain_in [get_pins {u_monitor.u_delay.g_stage[0].u_buf/A}]
set chain_probe {u_monitor.u_delay.g_stage[1].u_buf}

# Each report goes between marker lines, so that a missing or cut one is seen.
proc report_section { report name script } {
  set file [open $report a]
  puts $file "#### begin $name"
  close $file
  sta::redirect_file_append_begin $report
  set failed [catch { uplevel 1 $script } message]
  sta::redirect_file_end
  if { $failed } {
    error "report $name: $message"
  }
  set file [open $report a]
  puts $file "#### end $name"
  close $file
}

file delete -force $report

report_section $report "units" { report_units }

# worst slack of every path group
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_section $report "slack $check $corner" {
      report_checks -path_delay $check -scenes $corner -format slack_only -digits 6
    }
  }
}

# endpoints with no timing check
report_section $report "unconstrained" { check_setup -verbose -unconstrained_endpoints }

# The derate is read back from the timer: the delay-line path carries each buffer's delay with
# the derate applied, and report_dcalc gives the same arc without it.
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_section $report "delay line path $check $corner" {
      report_checks -path_delay $check -scenes $corner -through $chain_in \
        -fields {input_pin} -format full_clock_expanded -digits 6
    }
    report_section $report "delay line dcalc $check $corner" {
      report_dcalc -from [get_pins $chain_probe/A] -to [get_pins $chain_probe/Y] \
        -scene $corner -$check -digits 6
    }
  }
}
