###############################################################################
# Created by write_sdc
###############################################################################
current_design link
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[0]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[1]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[1]}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -net_delay -early 0.5200 [get_nets {line[0]}]
set_timing_derate -net_delay -late 2.0100 [get_nets {line[0]}]
set_timing_derate -net_delay -early 0.5200 [get_nets {line[1]}]
set_timing_derate -net_delay -late 2.0100 [get_nets {line[1]}]
set_timing_derate -cell_delay -early 0.5200 [get_cells {driver_0}]
set_timing_derate -cell_delay -late 2.0100 [get_cells {driver_0}]
set_timing_derate -cell_delay -early 0.5200 [get_cells {driver_1}]
set_timing_derate -cell_delay -late 2.0100 [get_cells {driver_1}]
set_timing_derate -cell_delay -early 0.5200 [get_cells {receiver_0}]
set_timing_derate -cell_delay -late 2.0100 [get_cells {receiver_0}]
set_timing_derate -cell_delay -early 0.5200 [get_cells {receiver_1}]
set_timing_derate -cell_delay -late 2.0100 [get_cells {receiver_1}]
###############################################################################
# Design Rules
###############################################################################
