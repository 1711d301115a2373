* a netlist without the cell
.subckt other_cell A X VDD VSS
.ends other_cell
