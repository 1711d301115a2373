.subckt fitswing_rxen_1 A EN Y VDD VSS
XMNA Z1 A STACK VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XMNEN STACK EN VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XMPA Z1 A VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XMPEN Z1 EN VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XMN1 Z2 Z1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 Z2 Z1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XMN2 Y Z2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 Y Z2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends fitswing_rxen_1
