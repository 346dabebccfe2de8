* INV_LV_X1 schematic with drain and source written the other way round
.subckt INV_LV_X1 A Y VDD VDDH VSS
XMN VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP VDD A Y VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends
