+ w=0.82u l=0.13u
.subckt hr_orphan A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
.ends hr_orphan
