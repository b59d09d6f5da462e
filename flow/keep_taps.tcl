# ============================================================================
# keep_taps.tcl  mark the sequencer's tap cells dont_touch
# ============================================================================
# Each tap cell is a buffer in the Liberty, so without this the flow's
# remove_buffers and repair steps would delete or resize the delay line.

set taps [get_cells -hierarchical *tap_line*stage*]
set count [llength $taps]
if { $count != 66 } {
  error "expected 66 tap cells, found $count"
}
set_dont_touch $taps
puts "keep_taps: $count tap cells marked dont_touch"
