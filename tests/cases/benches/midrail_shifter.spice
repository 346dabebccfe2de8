* LS_DCVSL_X1 stand-in whose N1 sits at half of VDDH while A is high
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Compare A with half of VDD on a 0 to 1 V scale
BSENSE sense VSS V={0.5 + 0.5*tanh((V(A,VSS) - V(VDD,VSS)/2)/50m)}

* Drive the schematic's nets as its logic does, except N1, which falls only to half of VDDH
BAN AN VSS V={V(VDD,VSS) * (1 - V(sense))}
BN1 N1 VSS V={V(VDDH,VSS) * (1 - V(sense)/2)}
BN2 N2 VSS V={V(VDDH,VSS) * V(sense)}
BOUT X VSS V={V(VDDH,VSS) * V(sense)}
.ends
