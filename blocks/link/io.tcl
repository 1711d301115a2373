set_io_pin_constraint -pin_names {d[*] clk} -region bottom:*
set_io_pin_constraint -pin_names {q[*] en} -region top:*
