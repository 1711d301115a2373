current_design link

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {d[*] en}]
set_output_delay 2.0 -clock clk [get_ports {q[*]}]

# LANES
# The fitswing views do not bound a low-swing lane yet: the late view times the first bit after idle up to
# two times short and the early view the fastest edge up to two times long, so both are derated here.
set lane_cells [get_cells {driver_* receiver_*}]
set lane_nets [get_nets {line[*]}]
set_timing_derate -late 2.01 -cell_delay $lane_cells
set_timing_derate -late 2.01 -net_delay $lane_nets
set_timing_derate -early 0.52 -cell_delay $lane_cells
set_timing_derate -early 0.52 -net_delay $lane_nets
