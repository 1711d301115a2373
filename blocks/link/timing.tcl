set results $::env(BLOCK_RESULTS)
set kit $::env(PLATFORM_DIR)/lib
set cells $::env(CELLS_LIB)

# Least late and greatest early derate on a low-swing lane, until its views bound it
set late_bound 2.01
set early_bound 0.52

# The fitswing cells take their late view for setup and their early view for hold, the kit's cells one view.
# The kit ships no slow view at -40 C, so its cells keep the 125 C one at slow_cold, where a DDCD is slowest.
set corners {
  typ       sg13g2_stdcell_typ_1p20V_25C.lib  fitswing_ls_typ_1p20V_25C
  slow      sg13g2_stdcell_slow_1p08V_125C.lib fitswing_ls_slow_1p08V_125C
  slow_cold sg13g2_stdcell_slow_1p08V_125C.lib fitswing_ls_slow_1p08V_m40C
  fast      sg13g2_stdcell_fast_1p32V_m40C.lib fitswing_ls_fast_1p32V_m40C
}
set corner_names {}
foreach {corner kit_lib ours} $corners { lappend corner_names $corner }
define_corners {*}$corner_names
foreach {corner kit_lib ours} $corners {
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

# DERATES AND PARASITICS
# Both are read back, because a lost derate or a line without parasitics still gives a clean table.
set sdc_file [open $results/6_final.sdc]
set sdc [read $sdc_file]
close $sdc_file
proc derate { sdc kind sense object } {
  regsub -all {[][\\.$^*+?(){}|]} $object {\\&} object
  set pattern "set_timing_derate -${kind}_delay -$sense (\[0-9.\]+) \\\[get_\[a-z\]+ \\{$object\\}\\\]"
  if { ![regexp -line $pattern $sdc -> value] } {
    error "no $sense $kind derate on $object in 6_final.sdc"
  }
  return $value
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]

set lanes {}
foreach driver [get_cells driver_*] {
  set name [get_name $driver]
  set lane [string range $name [string length driver_] end]
  set net [get_name [get_nets -of_objects [get_pins $name/X]]]
  set receiver receiver_$lane
  foreach {kind object} [list cell $name cell $receiver net $net] {
    if { [derate $sdc $kind late $object] < $late_bound } { error "late derate on $object under $late_bound" }
    if { [derate $sdc $kind early $object] > $early_bound } { error "early derate on $object over $early_bound" }
  }
  if { [string first " $name/X\n" $unannotated] >= 0 } {
    error "lane $lane: $net has no parasitics in 6_final.spef"
  }
  lappend lanes $lane $name
}
if { ![llength $lanes] } { error "no lane driver in the netlist" }

# LANE TABLE
puts "| lane | corner | setup slack (ns) | hold slack (ns) | late arrival at D (ns) | early arrival at D (ns) |"
puts "|---|---|---|---|---|---|"
set worst 1e9
foreach {lane name} $lanes {
  foreach corner $corner_names {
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
puts "Each lane's driver, receiver and line derated by at least $late_bound late and at most $early_bound early,\
  as 6_final.sdc gives them. [regexp -all -line {^ } $unannotated] drivers of other nets have no parasitics."
if { $worst < 0 } {
  error "a lane misses setup or hold: worst slack [format %.3f $worst] ns"
}
