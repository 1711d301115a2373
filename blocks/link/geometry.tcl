# LANE GEOMETRY
# Every length in um. Lane i's line runs up Metal4 from its driver's X strip to its receiver's A pin.

set ::lane_count 2
set ::lane_pitch 12.48
set ::strip_margin 2.0

set ::line_width 0.20
set ::shield_width 0.32
set ::shield_offset 1.26 ;# centre to centre, a 1.0 um gap

# Points in the cells' own frame (R0)
set ::driver_via_x 4.605
set ::driver_via_y 7.24
set ::receiver_via_x 1.245
set ::receiver_via_y 1.59

proc um { value } {
  return [expr { round($value * [[ord::get_db_block] getDbUnitsPerMicron]) }]
}

proc to_um { value } {
  return [expr { double($value) / [[ord::get_db_block] getDbUnitsPerMicron] }]
}

proc lane_list { } {
  set lanes {}
  for { set index 0 } { $index < $::lane_count } { incr index } {
    lappend lanes [list $index driver_$index receiver_$index]
  }
  return $lanes
}

# As the database spells it, with the bus brackets escaped
proc line_net { index } {
  return "line\\\[$index\\\]"
}

proc core_rows { } {
  set rows {}
  foreach row [[ord::get_db_block] getRows] {
    if { [[$row getSite] getName] == "CoreSite" } {
      lappend rows [list [lindex [$row getOrigin] 1] [$row getOrient]]
    }
  }
  return [lsort -integer -index 0 $rows]
}

# The driver sits on the third row and the receiver three rows from the top, both R0 rows.
proc driver_y { } {
  lassign [lindex [core_rows] 2] y orient
  if { $orient != "R0" } { error "row 2 is $orient, not R0" }
  return [to_um $y]
}

proc receiver_y { } {
  set rows [core_rows]
  set index [expr { [llength $rows] - 3 }]
  if { [lindex $rows $index 1] != "R0" } { incr index -1 }
  return [to_um [lindex $rows $index 0]]
}

# Lanes fill the right-hand side of the core, so that no other net has to cross them.
proc driver_x { index } {
  set core [[ord::get_db_block] getCoreArea]
  set site 0.48
  set right [to_um [$core xMax]]
  set left [expr { $right - $::strip_margin - $::lane_count * $::lane_pitch }]
  set left [expr { ceil($left / $site) * $site }]
  return [expr { $left + $index * $::lane_pitch }]
}

proc receiver_x { index } {
  return [expr { [driver_x $index] + $::driver_via_x - $::receiver_via_x }]
}

proc line_x { index } {
  return [expr { [driver_x $index] + $::driver_via_x }]
}

proc line_start_y { } {
  return [expr { [driver_y] + $::driver_via_y }]
}

proc line_end_y { } {
  return [expr { [receiver_y] + $::receiver_via_y }]
}

# Between the top of the drivers' double rows and the bottom of the receivers' row
proc channel_box { } {
  set x0 [expr { [driver_x 0] - 0.48 }]
  set x1 [expr { [driver_x [expr { $::lane_count - 1 }]] + 11.04 + 0.48 }]
  return [list $x0 [expr { [driver_y] + 7.56 }] $x1 [receiver_y]]
}

# Driver end on X's Metal2 strip, receiver end on A's Metal1 pin
proc driver_end_vias { } {
  return {Via2_XX_s Via3_YY}
}

proc receiver_end_vias { } {
  return {Via1_XY_s Via2_XX_s Via3_YY}
}

proc tech_via { name } {
  set via [[ord::get_db_tech] findVia $name]
  if { $via == "NULL" } { error "the technology LEF has no via $name" }
  return $via
}

proc layer { name } {
  return [[ord::get_db_tech] findLayer $name]
}
