* BUF_HV_X1 schematic
.subckt BUF_HV_X1 A X VDD VDDH VSS
XMNI AN A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XMPI AN A VDDH VDDH sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
XMNO X AN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
XMPO X AN VDDH VDDH sg13_hv_pmos w=1.00u l=0.45u ng=1 m=2
.ends
