* probe, extracted
.subckt probe A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
X2 a_10_20# X VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.30u l=0.50u pre_layout=0
C0 X VSS 6.0f
C1 A X 1.0f
C2 X a_10_20# 3.0f
C3 A VSS 2.0f
.ends
