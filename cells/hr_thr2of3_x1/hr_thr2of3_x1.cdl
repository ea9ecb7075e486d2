* hr_thr2of3_x1: 2-of-3 voter as an m/(m+1) threshold stage, m = 2, Y = !(CLK + A + B + C >= 3)
.SUBCKT hr_thr2of3_x1 A B C CLK Y VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.82u l=0.13u
MN3 Y C VSS VSS sg13_lv_nmos w=0.82u l=0.13u
* pmm, the load that is always on, as three fingers
MPMM1 Y VSS VDD VDD sg13_lv_pmos w=0.84u l=0.14u
MPMM2 Y VSS VDD VDD sg13_lv_pmos w=0.84u l=0.14u
MPMM3 Y VSS VDD VDD sg13_lv_pmos w=0.84u l=0.14u
* pm1, on while CLK is low, as two fingers
MPM1A Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.14u
MPM1B Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.14u
.ENDS
