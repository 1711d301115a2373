crashbackups stop
drc off

if {[catch {
    set cell $env(COUPLING_CELL)

    # READ
    gds read $env(COUPLING_GDS)
    if {[cellname list exists $cell] eq 0} {
        error "$env(COUPLING_GDS) holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # EXTRACT
    extract style
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    extract all

    # NETLIST
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} problem]} {
    puts "Error: $problem"
    exit 1
}

puts "EXTRACTED $cell"
quit -noprompt
