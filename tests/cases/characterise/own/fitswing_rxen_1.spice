* ports only
.subckt fitswing_rxen_1 A EN Y VDD VSS
.ends
