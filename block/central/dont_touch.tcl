# Central block: supplies and kept cells before the floorplan

# connect the supplies
# This must come before set_dont_touch: global_connect skips dont_touch instances and would leave their VDD and
# VSS open (ODB-0383).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# keep the data path's isk_* instances
# floorplan.tcl's remove_buffers runs after this script and would otherwise take out isk_buf_4.
set kept [get_cells -hierarchical -filter "ref_name =~ isk_*"]
if { [llength $kept] == 0 } {
  error "dont_touch.tcl: no isk_* instance in the synthesised netlist"
}
set_dont_touch $kept
puts "dont_touch.tcl: [llength $kept] isk_* instances kept"
