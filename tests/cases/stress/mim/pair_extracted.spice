* PAIR with its boost capacitors, each written as signoff extract writes a cap_cmim (top plate first,
* l before w, no m), and the wiring capacitance and substrate resistors that such an extraction adds
.subckt PAIR A X VDD VDDH VSS
X0 VDDH n2 n1 VDDH sg13_hv_pmos ad=86.7f pd=0.85u as=0.1377p ps=1.49u w=0.34u l=0.45u pre_layout=0
X1 n2 n1 VDDH VDDH sg13_hv_pmos ad=0.1377p pd=1.49u as=86.7f ps=0.85u w=0.34u l=0.45u pre_layout=0
X2 VSS A an VSS sg13_lv_nmos ad=0.339p pd=2.33u as=0.339p ps=2.33u w=0.6u l=0.13u pre_layout=0
X3 X A VSS VSS sg13_hv_nmos ad=0.339p pd=2.33u as=0.339p ps=2.33u w=0.6u l=0.6u pre_layout=0
X4 n1 an cap_cmim l=1.145u w=1.14u
X5 n2 A cap_cmim l=1.145u w=1.14u
Cw0 n1 n2 3.0965e-16
Cw1 A VSS 6.6725e-16
Cw2 an n1 1.3949e-16
Cw3 an untied_substrate 2.9708e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends PAIR
