foreach name {KIT_TECH_LEF KIT_CELL_LEF KIT_LIB OUR_LEF_DIR OUR_LIB PLATFORM_DIR NETLIST SDC TOP BUILD_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "place_repair: $name is not set"
        exit 1
    }
}

proc need {path} {
    if {![file readable $path]} {
        puts stderr "place_repair: cannot read $path"
        exit 1
    }
    return $path
}

# READ
# The site LEF goes ahead of the cell LEFs because the DDCD sits on CoreSiteDouble.
set site_lef [need [file join $::env(OUR_LEF_DIR) fitswing_sites.lef]]
set cell_lefs [lsort [glob -nocomplain -directory $::env(OUR_LEF_DIR) *.lef]]
set cell_lefs [lsearch -all -inline -exact -not $cell_lefs $site_lef]
if {[llength $cell_lefs] == 0} {
    puts stderr "place_repair: no cell LEF in $::env(OUR_LEF_DIR)"
    exit 1
}
read_lef [need $::env(KIT_TECH_LEF)]
read_lef [need $::env(KIT_CELL_LEF)]
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef [need $lef]
}
read_liberty [need $::env(KIT_LIB)]
read_liberty [need $::env(OUR_LIB)]
read_verilog [need $::env(NETLIST)]
link_design $::env(TOP)
read_sdc [need $::env(SDC)]

# BUFFER CHOICE
tee -file [file join $::env(BUILD_DIR) buffers.txt] -quiet {report_buffers}

# FLOORPLAN
initialize_floorplan -die_area {0 0 1200 400} -core_area {20 20 1180 380} -site CoreSite
source [need [file join $::env(PLATFORM_DIR) make_tracks.tcl]]

# PINS
# Half of the enable and result pins sit on the west edge and half on the east edge, so the
# net from the source register spans the core wherever the register is placed.
set west_pins {}
set east_pins {}
foreach port [get_ports {enable* result*}] {
    set name [get_full_name $port]
    if {![regexp {\[([0-9]+)\]$} $name -> bit]} {
        puts stderr "place_repair: port $name has no bit index"
        exit 1
    }
    if {$bit < 16} {
        lappend west_pins $name
    } else {
        lappend east_pins $name
    }
}
set_io_pin_constraint -pin_names $west_pins -region left:*
set_io_pin_constraint -pin_names $east_pins -region right:*
set_io_pin_constraint -pin_names {data clock} -region bottom:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACE
global_placement -density 0.6
detailed_placement
check_placement

# PARASITICS
# The platform's layer values, with every wire taken as Metal4.
source [need [file join $::env(PLATFORM_DIR) setRC.tcl]]
set_wire_rc -signal -layer Metal4
set_wire_rc -clock -layer Metal4
set scene [sta::cmd_scene]
puts [format "WIRE %.4g ohm/um %.4g fF/um" [expr {[est::wire_signal_resistance $scene] * 1e-6}] \
    [expr {[est::wire_signal_capacitance $scene] * 1e9}]]
estimate_parasitics -placement
puts "PLACED worst slack [sta::format_time [sta::worst_slack_cmd max] 3]"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# REPAIR
repair_design
detailed_placement
estimate_parasitics -placement
repair_timing -setup
detailed_placement
check_placement
estimate_parasitics -placement
puts "REPAIRED worst slack [sta::format_time [sta::worst_slack_cmd max] 3]"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# WRITE
write_verilog [file join $::env(BUILD_DIR) repaired.v]
