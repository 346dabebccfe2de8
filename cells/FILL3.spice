* FILL3 schematic
.subckt FILL3 VDD VDDH VSS
.ends
