* hr_chk2of4d_x1: test case for the role finder, written in the style of Magic's extraction; no such cell is built yet
.subckt hr_chk2of4d_x1 X1 X2 X3 X4 I Q0 Q1 VDD VSS
X0 Q0 VSS VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.14u pre_layout=0
X1 VSS X1 Q0 VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X2 VDD IB Q0 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X3 Q0 X2 VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X4 VDD VSS Q0 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X5 VSS X3 Q0 VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X6 Q0 IB VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X7 Q0 X4 VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.4018p ps=2.62u w=0.82u l=0.13u pre_layout=0
X8 Q0 VSS VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X9 IB I VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2788p ps=2.32u w=0.82u l=0.13u pre_layout=0
X10 VDD I IB VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X11 Q1 VSS VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.14u pre_layout=0
X12 Q1 X1 VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.4018p ps=2.62u w=0.82u l=0.13u pre_layout=0
X13 VDD I Q1 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X14 VSS X2 Q1 VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X15 VDD VSS Q1 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X16 Q1 X3 VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X17 Q1 I VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
X18 VSS X4 Q1 VSS sg13_lv_nmos ad=0.2788p pd=2.32u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0
X19 Q1 VSS VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0
Cw0 I IB 5.12e-17
Cw1 IB Q0 3.4e-17
Cw2 I Q1 6.9e-17
Cw3 Q0 VSS 3.5e-16
Cw4 Q1 VSS 3.5e-16
Cw5 Q0 VDD 2.9e-16
Cw6 Q1 VDD 2.9e-16
Cw7 X1 X2 6.467e-17
.ends hr_chk2of4d_x1
