* hr_nokit: a transistor of a model outside the kit
.subckt hr_nokit A Q VDD VSS
X0 Q A VSS VSS nokit_nmos w=0.82u l=0.13u
X1 Q VSS VDD VDD sg13_lv_pmos w=0.84u l=0.14u
.ends hr_nokit
