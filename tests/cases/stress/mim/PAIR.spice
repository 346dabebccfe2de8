* PAIR schematic with a boost capacitor on each latch node, for the stress check's MIM tests
.subckt PAIR A X VDD VDDH VSS
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.34u l=0.45u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.34u l=0.45u ng=1 m=1 $ ratioed
XMN AN A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XCB1 N1 AN cap_cmim w=1.14u l=1.145u m=1
XCB2 N2 A cap_cmim w=1.14u l=1.145u m=1
.ends
