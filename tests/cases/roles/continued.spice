* hr_continued: cards split over continuation lines, another subcircuit before it
.subckt hr_other A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
.ends hr_other
.subckt HR_CONTINUED a q vdd vss
X0 q a
+ vss vss sg13_lv_nmos
* a comment between the card and its continuation
+ w=0.82u l=0.13u
MP1 Q VSS VDD VDD SG13_LV_PMOS w=0.84u l=0.14u
Cw0 q VSS 1e-16
.ends
