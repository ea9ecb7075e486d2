* hr_thr2of3_x1 without its VSS port, so the NMOS sources and pmm's gate float inside
.subckt hr_thr2of3_x1 A B C CLK Y VDD
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPMM Y VSS VDD VDD sg13_lv_pmos w=2.34u l=0.13u
XMPM1 Y CLK VDD VDD sg13_lv_pmos w=1.56u l=0.17u
.ends hr_thr2of3_x1
