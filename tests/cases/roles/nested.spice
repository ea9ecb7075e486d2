* hr_nested: a second .subckt before the first is closed
.subckt hr_nested A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
.subckt hr_inner A Q VDD VSS
.ends hr_inner
.ends hr_nested
