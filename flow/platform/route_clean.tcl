# Detailed routing must end with no violation. The router lists every violation that remains in its
# report, so a report that is missing or not empty stops the flow.
set route_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $route_report] } {
  error "detailed routing wrote no report at $route_report"
}
if { [file size $route_report] > 0 } {
  error "detailed routing left violations, listed in $route_report"
}
puts "Detailed routing left no violation."
