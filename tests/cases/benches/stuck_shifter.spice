* LS_DCVSL_X1 stand-in whose output never leaves VSS
.subckt LS_DCVSL_X1 A X VDD VDDH VSS
RHOLD X VSS 1k
RINPUT A VSS 1meg
.ends
