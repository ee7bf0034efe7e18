# Keep the data path's central cells (the block exists to route them), after connecting their supplies:
# set the other way round, global_connect skips dont_touch instances and leaves their VDD and VSS open
# (ODB-0383, design review S7). Run before floorplan.tcl's remove_buffers, which would take out isk_buf_4.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set kept [get_cells -hierarchical -filter "ref_name =~ isk_*"]
if { [llength $kept] == 0 } {
  error "dont_touch.tcl: no isk_* instance in the synthesised netlist"
}
set_dont_touch $kept
puts "dont_touch.tcl: [llength $kept] isk_* instances kept"
