set report $::env(REPORTS_DIR)/6_ragtune_checks.rpt

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
set file [open $report w]
puts $file "antenna_nets $antenna_nets"
close $file

# worst slack of each path group, one corner at a time
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set file [open $report a]
        puts $file "corner $corner $delay"
        close $file
        report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
    }
}
