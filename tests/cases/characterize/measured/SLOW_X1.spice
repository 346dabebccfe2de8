* SLOW_X1: INV_LV_X1 as extracted by Magic, with 120 kOhm between its drains and Y
.subckt SLOW_X1 A Y VDD VDDH VSS
X0 drain A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 drain A VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
R0 drain Y 120k
Cw0 A VDD 1.1732e-16
Cw1 A VDDH 1.356e-17
Cw2 A VSS 1.8895e-16
Cw3 A Y 6.673e-17
Cw4 VDD VDDH 1.001e-17
Cw5 VDD VSS 1.4346e-16
Cw6 VDD Y 1.3467e-16
Cw7 VDDH VSS 2.4272e-16
Cw8 VDDH Y 1.565e-17
Cw9 VSS Y 2.0067e-16
.ends SLOW_X1
