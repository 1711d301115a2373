* fitswing_ddcd_4 stand-in: A is a plain capacitor, X is held low
* a_load (F) must come from the run, such as fitswing sim --set a_load=250f.
.subckt fitswing_ddcd_4 A X VDD VSS
ca A VSS {a_load}
* X needs a DC path, because the line and the receiver's gate hang on it.
rx X VSS 10k
.ends fitswing_ddcd_4
