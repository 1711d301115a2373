* probe, the reference's devices in another order and with other internal names, 1.1 % more on X
.subckt probe A X VDD VSS
X0 VSS X xn VSS sg13_lv_nmos w=0.3u l=0.5u
X1 VDD A X VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VSS A X VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 X VSS 6.11e-15
Cw1 A X 1e-15
Cw2 xn X 3e-15
.ends
