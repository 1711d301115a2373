create_clock -name clock -period 1.2 [get_ports clock]

set inputs [delete_from_list [all_inputs] [get_ports clock]]
set_input_delay 0.2 -clock clock $inputs
set_output_delay 0.2 -clock clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.006 [all_outputs]
