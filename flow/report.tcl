# ============================================================================
# report.tcl  routed slack and tap delays at one corner
# ============================================================================
# Loads one Liberty corner only, because a session with both corners mixes
# their clock latencies.

read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Slack comes back in seconds, and as 1e30 when nothing is constrained.
foreach {kind min_max} {setup max hold min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { abs($slack) > 1.0 } {
    error "no constrained $kind path"
  }
  puts [format "%s_slack_ns = %.4f" $kind [expr { $slack * 1e9 }]]
}

# ----------------------------------------------------------------------------
# Tap delays
# ----------------------------------------------------------------------------
# Every line pin has one driver chain back to the phase node, so the
# difference of two arrivals of one transition is the delay between them.
# Tap k ends at the output of cell 6k + 5.

set cells_per_tap 6
set line_taps     11

proc arrival { pin_name property } {
  set pin [get_pins $pin_name]
  if { [llength $pin] != 1 } {
    error "line pin $pin_name not found"
  }
  return [get_property $pin $property]
}

proc tap_end { tap } {
  global cells_per_tap
  if { $tap < 0 } {
    return "tap_line\[0\].stage/A"
  }
  return "tap_line\[[expr { $cells_per_tap * ($tap + 1) - 1 }]\].stage/X"
}

set smallest 1e30
set largest  0.0
foreach edge {rise fall} {
  for {set tap 0} {$tap < $line_taps} {incr tap} {
    set delay [expr { [arrival [tap_end $tap] arrival_min_$edge]
                      - [arrival [tap_end [expr { $tap - 1 }]] arrival_min_$edge] }]
    puts [format "tap %2d %s min %.4f ns" $tap $edge $delay]
    set smallest [expr { min($smallest, $delay) }]
  }
  set line [expr { [arrival [tap_end [expr { $line_taps - 1 }]] arrival_max_$edge]
                   - [arrival [tap_end -1] arrival_max_$edge] }]
  puts [format "line %s max %.4f ns" $edge $line]
  set largest [expr { max($largest, $line) }]
}

puts [format "tap_delay_min_ns = %.4f" $smallest]
puts [format "line_delay_max_ns = %.4f" $largest]
