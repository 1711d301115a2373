source $::env(BLOCK_DIR)/geometry.tcl

# Supplies first, because global_connect skips an instance that is already dont_touch. The floorplan's
# timing repair, which runs next, could otherwise swap the receiver's A and EN.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set block [ord::get_db_block]
foreach lane [lane_list] {
  lassign $lane index driver receiver
  foreach name [list $driver $receiver] {
    set inst [$block findInst $name]
    if { $inst == "NULL" } { error "lane $index: no instance $name in the netlist" }
    $inst setDoNotTouch true
  }
  set net [$block findNet [line_net $index]]
  if { $net == "NULL" } { error "lane $index: no net [line_net $index]" }
  $net setDoNotTouch true
}
