TAP, FILL and FILL3 testbench: supply current through the well and substrate ties

* Corner defaults for a run by hand; signoff sets its own after these
.param vdd=1.2 vddh=3.3

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Xtap vdd vddh 0 TAP
Xfill vdd vddh 0 FILL
Xfill3 vdd vddh 0 FILL3

.control
set num_threads=1
op
let supply_na = (abs(i(vdd)) + abs(i(vddh))) * 1e9
print supply_na
.endc

.end
