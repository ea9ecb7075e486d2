* hr_unclosed: the subcircuit is never closed
.subckt hr_unclosed A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
X1 Q VSS VDD VDD sg13_lv_pmos w=0.84u l=0.14u
