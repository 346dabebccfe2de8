* LS_CM_X1 schematic
.subckt LS_CM_X1 A X VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPI AN A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN1 NF AN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
XMNF NG X NF VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
XMP1 NG NG VDDH VDDH sg13_hv_pmos w=0.40u l=0.45u ng=1 m=1 $ ratioed
XMP2 N2 NG VDDH VDDH sg13_hv_pmos w=0.78u l=0.45u ng=1 m=1 $ ratioed
XMN2 N2 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=2
XMPK N2 X VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1 $ ratioed
XMNO X N2 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPO X N2 VDDH VDDH sg13_hv_pmos w=0.80u l=0.45u ng=1 m=1
.ends
