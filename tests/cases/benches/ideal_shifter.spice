* Ideal LS_DCVSL_X1 stand-in
.subckt LS_DCVSL_X1 A X VDD VDDH VSS
* Close the pull-up above 75 % of VDD and the pull-down below 25 %, so the two never conduct together
SUP VDDH X A VSS ideal_switch
SDOWN X VSS VDD A ideal_switch
.model ideal_switch sw vt={0.75*vdd} vh=0 ron=10k roff=1e12

* Give the schematic's inner nets, which the bench samples, a path to VSS
RAN AN VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
.ends
