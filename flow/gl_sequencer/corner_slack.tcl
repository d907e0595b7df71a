# -----------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack at each corner
# -----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      error "no constrained $check path at corner $corner"
    }
    set slack [format "%.4f" [expr {[$path slack] * 1e9}]]
    set endpoint [get_full_name [[$path path] pin]]
    puts $report "corner $corner $check slack $slack ns at $endpoint"
  }
}

close $report
