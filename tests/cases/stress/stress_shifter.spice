* LS_DCVSL_X1 stand-in with known gate and drain stress
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Switch X as an ideal shifter does, with no MOS device
SUP VDDH X A VSS ideal_switch
SDOWN X VSS VDD A ideal_switch
.model ideal_switch sw vt={0.75*vdd} vh=0 ron=10k roff=1e12

* Hold N1 at VSS and dip N2 to 0.25 V below VSS from 36 ns, with 10 ps edges and 100 ps flat,
* so XMP1 sees VDDH plus 0.25 V from gate to source
VN1 N1 VSS 0
VN2 N2 VSS pwl(0 0 36n 0 36.01n -0.25 36.11n -0.25 36.12n 0)
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.34u l=0.45u ng=1 m=1

* Gate a thin NMOS from VDD and lift its drain AN to 1.7 V from 26 ns, with 10 ps edges and 50 ps flat
VAN AN VSS pwl(0 0 26n 0 26.01n 1.7 26.06n 1.7 26.07n 0)
XMS AN VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends
