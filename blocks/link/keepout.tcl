# Supply via stacks that land inside a fitswing_ddcd cell are removed once placement is final. The
# DDCD crosses its middle rail on Metal2, where a stripe's stack would short it, and its rails stay tied
# along the row to the stacks outside it. A stack is its vias and the small pads between them, never a
# rail, stripe or shield.
set block [ord::get_db_block]
set largest [expr { 3 * [$block getDbUnitsPerMicron] }]
set removed 0
foreach inst [$block getInsts] {
  if { ![string match fitswing_ddcd_* [[$inst getMaster] getName]] } { continue }
  set cell [$inst getBBox]
  foreach net_name {VDD VSS} {
    foreach swire [[$block findNet $net_name] getSWires] {
      foreach box [$swire getWires] {
        if { [$box getDX] >= $largest || [$box getDY] >= $largest } { continue }
        if { [$box xMax] <= [$cell xMin] || [$box xMin] >= [$cell xMax] } { continue }
        if { [$box yMax] <= [$cell yMin] || [$box yMin] >= [$cell yMax] } { continue }
        odb::dbSBox_destroy $box
        incr removed
      }
    }
  }
}
puts "keepout: removed $removed supply via and pad shapes over fitswing_ddcd cells"
