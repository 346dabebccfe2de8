* INV_LV_X1 schematic cut off before .ends
.subckt INV_LV_X1 A Y VDD VDDH VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
