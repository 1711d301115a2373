yosys -import

foreach name {KIT_LIB OUR_LIB RTL SDC TOP BUILD_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "synthesis: $name is not set"
        exit 1
    }
}
foreach path [list $::env(KIT_LIB) $::env(OUR_LIB) $::env(RTL) $::env(SDC)] {
    if {![file readable $path]} {
        puts stderr "synthesis: cannot read $path"
        exit 1
    }
}

# CLOCK PERIOD FROM THE SDC
set sdc [open $::env(SDC)]
set constraints [read $sdc]
close $sdc
if {![regexp -- {-period\s+([0-9.]+)} $constraints -> period]} {
    puts stderr "synthesis: no -period in $::env(SDC)"
    exit 1
}
set period_ps [expr {round($period * 1000)}]

# ABC DRIVER AND LOAD
set constr_path [file join $::env(BUILD_DIR) abc.constr]
set constr [open $constr_path w]
puts $constr "set_driving_cell sg13g2_buf_4"
puts $constr "set_load 6.0"
close $constr

# READ
read_liberty -lib $::env(KIT_LIB)
read_liberty -lib $::env(OUR_LIB)
read_verilog $::env(RTL)

# SYNTHESISE AND MAP
synth -top $::env(TOP) -flatten
dfflibmap -liberty $::env(KIT_LIB) -liberty $::env(OUR_LIB)
opt
abc -liberty $::env(KIT_LIB) -liberty $::env(OUR_LIB) -D $period_ps -constr $constr_path
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge

# WRITE
check -assert
tee -o [file join $::env(BUILD_DIR) synthesis_stat.txt] stat -liberty $::env(KIT_LIB) -liberty $::env(OUR_LIB)
write_verilog -noattr -noexpr -nohex -nodec [file join $::env(BUILD_DIR) synthesised.v]
