* sg13g2_nand2_1 with port B removed, so that B is an internal net: test case for the composition's instance ports
.subckt sg13g2_nand2_1 Y A VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_nand2_1
