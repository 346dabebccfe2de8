* LS_DCVSL_X1 stand-in whose latch node N1 reaches its DC point with VDD off only after milliseconds
* Levels of N1, which a later .param line can override: with VDD on for A high and for A low, and at DC with VDD off,
* and the capacitance into which it drifts toward the last
.param latch_high=0 latch_low=3.3 latch_settled=1.65 latch_farads=1n
.subckt LS_DCVSL_X1 A X VDD VDDH VSS

* Make N1 a latch net for the bench generator: a thick drain that stays off and a thick gate
XMK N1 VSS VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMG VSS N1 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1

* Compare A with half of VDD, and VDD with half of its value at tt, each on a 0 to 1 V scale
BSENSE sense VSS V={0.5 + 0.5*tanh((V(A,VSS) - V(VDD,VSS)/2)/50m)}
BON on VSS V={0.5 + 0.5*tanh((V(VDD,VSS) - 0.6)/50m)}

* Hold N1 through 100 ohm at its level for the state of A while VDD is on
BSET N1 VSS I={V(on)*(V(N1,VSS) - (V(sense)*latch_high + (1 - V(sense))*latch_low))/100}

* Pull N1 toward its DC point through 1 Mohm, a 1 ms time constant with the default 1 nF
VSETTLED settled VSS {latch_settled}
RDRIFT N1 settled 1meg
CLATCH N1 VSS {latch_farads}

* Draw N1's voltage over 10 Mohm from VDDH, as an output inverter draws from a latch node off its rail
BDRAW VDDH VSS I={V(N1,VSS)/10meg}

* Hold X at VSS
RX X VSS 1meg
.ends
