set results $::env(BLOCK_RESULTS)
set kit $::env(PLATFORM_DIR)/lib
set cells $::env(CELLS_LIB)

# The fitswing cells take their late view for setup and their early view for hold, the kit's cells one view.
define_corners typ slow fast
foreach {corner kit_lib ours} {
  typ  sg13g2_stdcell_typ_1p20V_25C.lib  fitswing_ls_typ_1p20V_25C
  slow sg13g2_stdcell_slow_1p08V_125C.lib fitswing_ls_slow_1p08V_125C
  fast sg13g2_stdcell_fast_1p32V_m40C.lib fitswing_ls_fast_1p32V_m40C
} {
  read_liberty -corner $corner $kit/$kit_lib
  read_liberty -corner $corner -max $cells/$ours.lib
  read_liberty -corner $corner -min $cells/${ours}_early.lib
}

read_verilog $results/6_final.v
link_design link
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

proc arrival { path_end } {
  return [get_property [lindex [get_property $path_end points] end] arrival]
}

# LANE TABLE
puts "| lane | corner | setup slack (ns) | hold slack (ns) | late arrival at D (ns) | early arrival at D (ns) |"
puts "|---|---|---|---|---|---|"
set worst 1e9
foreach driver [get_cells driver_*] {
  set name [get_name $driver]
  set lane [string range $name [string length driver_] end]
  foreach corner {typ slow fast} {
    # A search frees the paths of the one before, so each is read before the next.
    set late [find_timing_paths -through [get_pins $name/X] -path_delay max -corner $corner]
    if { [llength $late] != 1 } { error "lane $lane at $corner: no late path through $name/X" }
    set setup [get_property $late slack]
    set late_arrival [arrival $late]
    set early [find_timing_paths -through [get_pins $name/X] -path_delay min -corner $corner]
    if { [llength $early] != 1 } { error "lane $lane at $corner: no early path through $name/X" }
    set hold [get_property $early slack]
    puts [format "| %s | %s | %.3f | %.3f | %.3f | %.3f |" $lane $corner $setup $hold $late_arrival \
      [arrival $early]]
    set worst [expr { min($worst, $setup, $hold) }]
  }
}
puts ""
puts "Derates on each lane's driver, receiver and line: late 2.0, early 0.52 (constraint.sdc)."
if { $worst < 0 } {
  error "a lane misses setup or hold: worst slack [format %.3f $worst] ns"
}
