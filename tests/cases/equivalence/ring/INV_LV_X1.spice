* INV_LV_X1 drawn as a ring of a NAND and two inverters, which A=1 sets oscillating
.subckt INV_LV_X1 A Y VDD VDDH VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMPR Y R3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMNR Y R3 M VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNA M A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 R2 Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 R2 Y VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN3 R3 R2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 R3 R2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends
