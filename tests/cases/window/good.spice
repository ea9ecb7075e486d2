* hr_thr2of3_x1 as signoff writes the schematic netlist
.subckt hr_thr2of3_x1 A B C CLK Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPMM Y VSS VDD VDD sg13_lv_pmos w=2.34u l=0.13u
XMPM1 Y CLK VDD VDD sg13_lv_pmos w=1.56u l=0.17u
.ends hr_thr2of3_x1
