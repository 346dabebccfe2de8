* TAP schematic
.subckt TAP VDD VDDH VSS
.ends
