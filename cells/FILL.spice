* FILL schematic
.subckt FILL VDD VDDH VSS
.ends
