source $::env(BLOCK_DIR)/geometry.tcl

set block [ord::get_db_block]

foreach lane [lane_list] {
  lassign $lane index driver receiver
  set driver_inst [$block findInst $driver]
  set receiver_inst [$block findInst $receiver]
  if { $driver_inst == "NULL" || $receiver_inst == "NULL" } {
    error "lane $index: no instance $driver or $receiver in the netlist"
  }

  $driver_inst setOrient R0
  $driver_inst setLocation [um [driver_x $index]] [um [driver_y]]
  $driver_inst setPlacementStatus FIRM
  $receiver_inst setOrient R0
  $receiver_inst setLocation [um [receiver_x $index]] [um [receiver_y]]
  $receiver_inst setPlacementStatus FIRM
}

# CHANNEL
# No cell sits under the lines, and no other wire crosses them on Metal2, Metal3 or Metal5.
lassign [channel_box] x0 y0 x1 y1
odb::dbBlockage_create $block [um $x0] [um $y0] [um $x1] [um $y1]
foreach layer_name {Metal2 Metal3 Metal5} {
  odb::dbObstruction_create $block [layer $layer_name] [um $x0] [um $y0] [um $x1] [um $y1]
}
