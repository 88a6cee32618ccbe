# ------------------------------------------------------------------------------
# corner_slack.tcl : worst setup and hold slack of each corner
# ------------------------------------------------------------------------------

# The stock report gives the worst slack over both corners together, so each
# corner is appended to it on its own.
set file [open $::env(REPORTS_DIR)/6_finish.rpt a]

foreach corner $::env(CORNERS) {
  puts $file "\n=========================================================================="
  puts $file "finish worst slack -corner $corner"
  puts $file "--------------------------------------------------------------------------"
  foreach delay {max min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $delay path at corner $corner"
    }
    set slack [sta::format_time [[lindex $ends 0] slack] 4]
    puts $file "worst slack $delay $slack"
  }
}

close $file
