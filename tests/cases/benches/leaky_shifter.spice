* Leaky LS_DCVSL_X1 stand-in
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Compare A with half of VDD on a 0 to 1 V scale
BSENSE sense VSS V={0.5 + 0.5*tanh((V(A,VSS) - V(VDD,VSS)/2)/50m)}

* Follow A on VDDH without supply current
BOUT X VSS V={V(VDDH,VSS) * V(sense)}

* Draw 20 nA from VDDH while A is high and 50 nA from VDD while A is low
BHIGH VDDH VSS I={20n * V(sense)}
BLOW VDD VSS I={50n * (1 - V(sense))}

* Give the schematic's inner nets, which the bench samples, a path to VSS
RAN AN VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
.ends
