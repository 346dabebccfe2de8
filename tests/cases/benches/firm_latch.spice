* LS_DCVSL_X1 stand-in whose latch node N1 is held at VSS, with 10 Mohm from VDDH to VSS
* Level that X is held at, which a later .param line can override
.param firm_out=0
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Make N1 a latch net for the bench generator: a thick drain that stays off and a thick gate
XMK N1 VSS VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMG VSS N1 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1

* Hold N1 at VSS and X at its level
RN1 N1 VSS 1k
VOUT out VSS {firm_out}
RX X out 1meg

* Draw the known static power from VDDH
RLOAD VDDH VSS 10meg
.ends
