* hr_three: an X line with a kit MOS model and three nets
.subckt hr_three A Q VDD VSS
X0 Q A VSS sg13_lv_nmos w=0.82u l=0.13u
.ends hr_three
