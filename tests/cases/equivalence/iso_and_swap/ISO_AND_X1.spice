* ISO_AND_X1 schematic with A and ISO swapped
.subckt ISO_AND_X1 A ISO X VDD VDDH VSS
XMNI ISON A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XMPI ISON A VDDH VDDH sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
XMNA N1 ISO VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMNE XN ISON N1 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPA XN ISO VDDH VDDH sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
XMPE XN ISON VDDH VDDH sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
XMNO X XN VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPO X XN VDDH VDDH sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
