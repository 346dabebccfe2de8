* LS_DCVSL_X1 stand-in whose output never leaves VSS
.subckt LS_DCVSL_X1 A X VDD VDDH VSS
RHOLD X VSS 1k
RINPUT A VSS 1meg

* Give the schematic's inner nets, which the bench samples, a path to VSS
RAN AN VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
.ends
