* sg13g2_o21ai_1: test case for the composition's instance ports, its six devices alone
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
X0 VSS A1 net1 VSS sg13_lv_nmos w=0.74u l=0.15u
X1 net14 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u
X2 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.15u
X3 Y B1 net1 VSS sg13_lv_nmos w=0.74u l=0.15u
X4 Y A2 net14 VDD sg13_lv_pmos w=1.12u l=0.15u
X5 VDD B1 Y VDD sg13_lv_pmos w=1.12u l=0.15u
.ends sg13g2_o21ai_1
