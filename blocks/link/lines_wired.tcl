source $::env(BLOCK_DIR)/geometry.tcl

set block [ord::get_db_block]

foreach lane [lane_list] {
  lassign $lane index driver receiver
  set net [$block findNet [line_net $index]]
  foreach swire [$net getSWires] {
    odb::dbSWire_destroy $swire
  }
  $net clearSpecial
  if { [$net getWire] != "NULL" } {
    error "lane $index: the router wired [line_net $index] although it was special"
  }

  # Same path as the special wiring, now an ordinary wire for OpenRCX, timing and the GDS
  set x [line_x $index]
  set wire [odb::dbWire_create $net]
  set encoder [odb::dbWireEncoder]
  $encoder begin $wire
  $encoder newPath [layer Metal2] ROUTED
  $encoder addPoint [um $x] [um [line_start_y]]
  foreach via [driver_end_vias] {
    $encoder addTechVia [tech_via $via]
  }
  $encoder addPoint [um $x] [um [line_end_y]]
  foreach via [lreverse [receiver_end_vias]] {
    $encoder addTechVia [tech_via $via]
  }
  $encoder end
}
