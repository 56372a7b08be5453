# After the floorplan, before placement: every timing endpoint must be constrained. A missing
# input or output delay leaves a path that no slack covers, and routing such a netlist spends
# the router's minutes on figures that mean nothing, so the flow stops here. A clean check prints
# nothing; any line it prints stops the flow, and the flow bench reads the count from the report.

set report $::env(REPORTS_DIR)/2_vioclk_constraints.rpt
file delete -force $report
sta::redirect_file_begin $report
check_setup -verbose -unconstrained_endpoints
sta::redirect_file_end

if { [file size $report] > 0 } {
  error "vioclk: the constraint check after the floorplan found unconstrained endpoints (see\
    [file tail $report]); the flow stops before placement"
}
puts "vioclk: no unconstrained endpoints after the floorplan"
