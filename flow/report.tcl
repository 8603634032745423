# Routed logic report at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set report [open $::env(FLOW_REPORT) w]

# Load the routed block with one corner's Liberty and the flow's extraction
foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Write the worst slacks in ns
puts $report "\[timing $corner\]"
puts $report "setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Write the derates as the timer holds them
puts $report "\[derate $corner\]"
set written [file rootname $::env(FLOW_REPORT)].sdc
write_sdc $written
set file [open $written]
foreach line [split [read $file] "\n"] {
  if {![string match "set_timing_derate *" $line]} continue
  set words [split $line]
  set side [expr {"-early" in $words ? "early" : "late"}]
  set kinds {}
  foreach kind {cell_delay net_delay cell_check} {
    if {"-$kind" in $words} { lappend kinds $kind }
  }
  # A derate that names no kind applies to all of them
  if {![llength $kinds]} { set kinds {cell_delay net_delay cell_check} }
  foreach kind $kinds {
    puts $report "${side}_$kind = [lindex $words end]"
  }
}
close $file

# Count antenna violations and nets without wire
puts $report "\[antennas\]"
puts $report "violations = [check_antennas]"
puts $report "\[opens\]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted_nets = $unrouted"
close $report
