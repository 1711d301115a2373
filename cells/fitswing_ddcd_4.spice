.subckt fitswing_ddcd_4 A X VDD VSS
XM1 X GN VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XM2 GN XN X VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XM3 GN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4 XN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XM5 PN A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM6 GN XN PN VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM7 XN X VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XM8 X GP VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XM9 GP XP X VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XM10 GP A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 XP A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XM12 NP A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM13 GP XP NP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 XP X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM15 VSS XN VSS VSS sg13_lv_nmos w=0.74u l=1.5u ng=1
XM16 VDD XP VDD VDD sg13_lv_pmos w=1.12u l=0.9u ng=1
.ends fitswing_ddcd_4
