* ports only
.subckt fitswing_ddcd_4 A X VDD VSS
.ends
