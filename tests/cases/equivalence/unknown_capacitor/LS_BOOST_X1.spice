* LS_BOOST_X1 schematic with a boost capacitor from a kit that is not installed
.subckt LS_BOOST_X1 A X VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPI AN A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=3
XMN2 N2 AN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=3
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.36u l=0.45u ng=1 m=1 $ ratioed
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.36u l=0.45u ng=1 m=1 $ ratioed
XMK1 N1 N2 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMK2 N2 N1 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMNO X N1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPO X N1 VDDH VDDH sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
XCB1 N1 AN cap_cmim w=1.14u l=1.145u m=1
XCB2 N2 A nokit_cmim w=1.14u l=1.145u m=1
.ends
