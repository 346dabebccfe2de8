* Ideal-delay LS_DCVSL_X1 stand-in
* Default delays, which a later .param line can override
.param shifter_rise=150p shifter_fall=300p shifter_output=1m
.param shifter_or={shifter_rise < shifter_fall ? 1 : 0}
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Compare A with half of VDD on a 0 to 1 V scale
BSENSE sense VSS V={0.5 + 0.5*tanh((V(A,VSS) - V(VDD,VSS)/2)/50m)}

* Delay through lossless lines terminated in their impedance
TSHORT sense VSS short VSS Z0=50 TD={min(shifter_rise, shifter_fall)}
RSHORT short VSS 50
TLONG sense VSS long VSS Z0=50 TD={max(shifter_rise, shifter_fall)}
RLONG long VSS 50

* Scale to VDDH without supply current
* The OR of the two lines rises with the short one and falls with the long one, and the AND does the reverse.
BOUT drive VSS V={V(VDDH,VSS) * (shifter_or*max(V(short), V(long)) + (1 - shifter_or)*min(V(short), V(long)))}

* Output resistance, which with the bench's load gives X an exponential edge of known time constant
ROUT drive X {shifter_output}

* Give the schematic's inner nets, which the bench samples, a path to VSS
RAN AN VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
.ends
