# Extracts one cell of cell.gds in the current folder into raw.spice: devices and wiring capacitance to every
# net, no resistance, as the sign-off configuration extracts a cell. FITSWING_CELL names the cell.
crashbackups stop
if {[catch {
    set cell $env(FITSWING_CELL)
    drc off
    gds read cell.gds
    if {[cellname list exists $cell] eq 0} { error "cell $cell is not in cell.gds" }
    load $cell
    select top cell
    expand

    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o raw.spice
} problem]} {
    puts "extract.tcl failed: $problem"
    quit -noprompt
}
puts "extract.tcl finished"
quit -noprompt
