.subckt fitswing_rxen_1 A EN Y VDD VSS
XMNA Y A STACK VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNEN STACK EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMPEN Y EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends fitswing_rxen_1
