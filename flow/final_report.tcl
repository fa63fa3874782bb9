set corners_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set constraints [file join $::env(REPORTS_DIR) 6_constraints.sdc]

proc report_section { report title } {
  set stream [open $report a]
  puts $stream "\n==== $title"
  close $stream
}

close [open $corners_report w]

# worst path of each group at each corner
foreach corner $::env(CORNERS) {
  report_section $corners_report "corner $corner"
  report_checks -path_delay max -scenes $corner -format end >> $corners_report
  report_checks -path_delay min -scenes $corner -format end >> $corners_report
}

report_section $corners_report "all corners"
report_worst_slack -max >> $corners_report
report_worst_slack -min >> $corners_report

# OpenSTA has no report of the derate, so the timer's own constraints are written out and
# their derate lines copied, none when the timer applies none
write_sdc -no_timestamp $constraints
report_section $corners_report "timing derate"
set stream [open $constraints r]
set lines [split [read $stream] "\n"]
close $stream
set output [open $corners_report a]
for { set index 0 } { $index < [llength $lines] } { incr index } {
  set line [lindex $lines $index]
  if { [string match "set_timing_derate*" $line] } {
    # write_sdc continues a long command on the next lines
    while { [string index $line end] == "\\" } {
      incr index
      set line "[string range $line 0 end-1] [string trim [lindex $lines $index]]"
    }
    puts $output $line
  }
}
close $output

report_section $corners_report "end"
