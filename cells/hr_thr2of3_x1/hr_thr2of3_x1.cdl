* hr_thr2of3_x1: 2-of-3 voter as an m/(m+1) threshold stage, m = 2, Y = !(CLK + A + B + C >= 3)
.SUBCKT hr_thr2of3_x1 A B C CLK Y VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* pmm, the load that is always on
MPMM Y VSS VDD VDD sg13_lv_pmos w=2.34u l=0.13u
* pm1, on while CLK is low
MPM1 Y CLK VDD VDD sg13_lv_pmos w=1.56u l=0.17u
.ENDS
