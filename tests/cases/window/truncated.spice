* hr_thr2of3_x1 cut off in the middle of a device line
.subckt hr_thr2of3_x1 A B C CLK Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VS
