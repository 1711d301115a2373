# LIBRARIES AND NETLIST
read_liberty -max $late_library
read_liberty -min $early_library
read_verilog $netlist
link_design lane
read_spef $spef

# CONDITIONS
# 0.06 ns is the 100 ps 0-to-VDD ramp of the link bench in the library's 20-80 % slew units.
set_input_transition 0.06 [get_ports A]
set_load 0.005 [get_ports Y]

# REPORTS
report_net -digits 4 line > $folder/net.txt
foreach path_delay {max min} {
  foreach edge {rise fall} {
    report_checks -unconstrained -path_delay $path_delay -from [get_ports A] -${edge}_to [get_ports Y] \
      -digits 4 > $folder/${path_delay}_${edge}.txt
  }
}
