* PAIR as an extraction gives it: devices renumbered, inner nets in lower case, XMP1's drain and source
* in the other order, and one device that the schematic does not hold
.subckt PAIR A X VDD VDDH VSS
X0 VDDH n2 n1 VDDH sg13_hv_pmos ad=86.7f pd=0.85u as=0.1377p ps=1.49u w=0.34u l=0.45u pre_layout=0
X1 n2 n1 VDDH VDDH sg13_hv_pmos ad=0.1377p pd=1.49u as=86.7f ps=0.85u w=0.34u l=0.45u pre_layout=0
X2 VSS A an VSS sg13_lv_nmos ad=0.339p pd=2.33u as=0.339p ps=2.33u w=0.6u l=0.13u pre_layout=0
X3 X A VSS VSS sg13_hv_nmos ad=0.339p pd=2.33u as=0.339p ps=2.33u w=0.6u l=0.6u pre_layout=0
Cw0 n1 n2 3.0965e-16
Cw1 A VSS 6.6725e-16
.ends PAIR
