# ==============================================================================
# keep_cells.tcl : cells the flow must keep as instantiated
# ==============================================================================
# The RTL places a strong buffer after the clock gate. Global placement would
# remove it as a synthesis buffer, so it is marked dont_touch at floorplan.
set kept [get_cells -quiet u_sequencer.u_clock_buffer]
if { [llength $kept] != 1 } {
  error "keep_cells: u_sequencer.u_clock_buffer not found"
}
set_dont_touch $kept
