* LS_DCVSL_X1 stand-in whose latch node N1 rises at a set rate from 0 V at time 0, so it is 0 V at DC
* Rate of N1 in V/s, which a later .param line can override
.param latch_rate=50k
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Make N1 a latch net for the bench generator: a thick drain that stays off and a thick gate
XMK N1 VSS VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMG VSS N1 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1

* Drive N1 along the ramp
BRAMP N1 VSS V={latch_rate}*time

* Hold X at VSS
RX X VSS 1meg
.ends
