* hr_badfunction_x1: hr_maj3_x1 whose function does not parse
.SUBCKT hr_badfunction_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* mirror stage, yb = !(A&B | C&(A|B))
MN1 n1 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN3 yb C n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN4 n2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN5 yb B n2 VSS sg13_lv_nmos w=0.60u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 p1 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 yb C p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MP4 p2 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP5 yb B p2 VDD sg13_lv_pmos w=1.00u l=0.13u
* output inverter
MN6 Y yb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP6 Y yb VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
