source $::env(BLOCK_DIR)/geometry.tcl

set block [ord::get_db_block]
set vss [$block findNet VSS]

# VSS rails on Metal1 that cross x, as their centre lines
proc vss_rails { x } {
  set rails {}
  foreach swire [[[ord::get_db_block] findNet VSS] getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] || [[$box getTechLayer] getName] != "Metal1" } { continue }
      if { [$box xMin] <= [um $x] && [$box xMax] >= [um $x] } {
        lappend rails [expr { ([$box yMin] + [$box yMax]) / 2 }]
      }
    }
  }
  return [lsort -integer -unique $rails]
}

lassign [channel_box] channel_x0 channel_y0 channel_x1 channel_y1

foreach lane [lane_list] {
  lassign $lane index driver receiver
  set net [$block findNet [line_net $index]]
  if { $net == "NULL" } { error "lane $index: no net [line_net $index]" }

  set x [line_x $index]
  set y0 [line_start_y]
  set y1 [line_end_y]

  # LINE
  # Special wiring until the detailed router is done, so that neither router moves it or routes the net again
  $net setSpecial
  set swire [odb::dbSWire_create $net ROUTED]
  set line_half [expr { $::line_width / 2 }]
  odb::dbSBox_create $swire [layer Metal4] [um [expr { $x - $line_half }]] [um [expr { $y0 - $line_half }]] \
    [um [expr { $x + $line_half }]] [um [expr { $y1 + $line_half }]] NONE
  foreach via [driver_end_vias] {
    odb::dbSBox_create $swire [tech_via $via] [um $x] [um $y0] NONE
  }
  foreach via [receiver_end_vias] {
    odb::dbSBox_create $swire [tech_via $via] [um $x] [um $y1] NONE
  }

  # SHIELDS
  set shield [odb::dbSWire_create $vss ROUTED]
  set shield_y0 [expr { $y0 - 1.0 }]
  set shield_y1 [expr { $y1 + 1.0 }]
  set half [expr { $::shield_width / 2 }]
  set span [expr { $::shield_offset + $half }]
  foreach side {-1 1} {
    set shield_x [expr { $x + $side * $::shield_offset }]
    odb::dbSBox_create $shield [layer Metal4] [um [expr { $shield_x - $half }]] [um $shield_y0] \
      [um [expr { $shield_x + $half }]] [um $shield_y1] STRIPE

    # Tied down to every VSS rail inside the channel, where no cell is placed
    foreach rail [vss_rails $shield_x] {
      if { $rail < [um [expr { $channel_y0 + 1.0 }]] || $rail > [um [expr { $channel_y1 - 1.0 }]] } { continue }
      foreach via {Via1_YX_s Via2_XX_s Via3_YY} {
        odb::dbSBox_create $shield [tech_via $via] [um $shield_x] $rail STRIPE
      }
    }

    # Keeps other Metal4 wires out of the gap between line and shield
    set gap_x0 [expr { $x + $side * ($::line_width / 2 + 0.21) }]
    set gap_x1 [expr { $shield_x - $side * ($half + 0.21) }]
    odb::dbObstruction_create $block [layer Metal4] [um [expr { min($gap_x0, $gap_x1) }]] [um $shield_y0] \
      [um [expr { max($gap_x0, $gap_x1) }]] [um $shield_y1]
  }

  # No other wire above or below the line, from shield to shield, over its whole length and both cells
  foreach layer_name {Metal3 Metal5} {
    odb::dbObstruction_create $block [layer $layer_name] [um [expr { $x - $span }]] [um $shield_y0] \
      [um [expr { $x + $span }]] [um $shield_y1]
  }
}
