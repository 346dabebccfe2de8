* LS_DCVSL_X1 shape for the latch-net rule: keepers in series, a diode-connected bias and a thin inverter
.subckt LS_DCVSL_X1 A X VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPI AN A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
XMN2 N2 AN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.34u l=0.45u ng=1 m=1
XMP2 VDDH N1 N2 VDDH sg13_hv_pmos w=0.34u l=0.45u ng=1 m=1
XMK1 N1 X NK VSS sg13_hv_nmos w=0.15u l=4.00u ng=1 m=1
XMK2 NK N2 VSS VSS sg13_hv_nmos w=0.15u l=4.00u ng=1 m=1
XMB VDDH NB NB VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMR NB A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMM N2 NB VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMNO X N1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPO X N1 VDDH VDDH sg13_hv_pmos w=0.80u l=0.45u ng=1 m=1
.ends
