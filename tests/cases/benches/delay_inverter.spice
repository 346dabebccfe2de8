* Ideal-delay INV_LV_X1 stand-in
* Default delays, which a later .param line can override
.param inverter_rise=150p inverter_fall=300p
.param inverter_or={inverter_rise < inverter_fall ? 1 : 0}
.subckt INV_LV_X1 A Y VDD VDDH VSS

* Compare A with half of VDD on a 1 to 0 V scale
BSENSE sense VSS V={0.5 - 0.5*tanh((V(A,VSS) - V(VDD,VSS)/2)/50m)}

* Delay through lossless lines terminated in their impedance
TSHORT sense VSS short VSS Z0=50 TD={min(inverter_rise, inverter_fall)}
RSHORT short VSS 50
TLONG sense VSS long VSS Z0=50 TD={max(inverter_rise, inverter_fall)}
RLONG long VSS 50

* Scale to VDD without supply current
* The OR of the two lines rises with the short one and falls with the long one, and the AND does the reverse.
BOUT Y VSS V={V(VDD,VSS) * (inverter_or*max(V(short), V(long)) + (1 - inverter_or)*min(V(short), V(long)))}
.ends
