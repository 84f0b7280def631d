# Supplies and dont_touch of the library's instances

# Tie the supplies here, because the flow's own global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# keep every instance of the masters that BLOCK_KEEP names, the library's cells or their stand-ins
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  foreach pattern $::env(BLOCK_KEEP) {
    if { [string match $pattern [[$inst getMaster] getName]] } {
      lappend kept [$inst getName]
      break
    }
  }
}
if { [llength $kept] == 0 } {
  error "keep.tcl: the netlist holds no instance of $::env(BLOCK_KEEP)"
}
set_dont_touch [get_cells $kept]
puts "keep.tcl: dont_touch on [llength $kept] instances of $::env(BLOCK_KEEP)"
