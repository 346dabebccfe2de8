LS_DCVSL_X1 testbench: delay, translation, energy and leakage into 10 fF

* Corner defaults for a run by hand; signoff sets its own after these
.param vdd=1.2 vddh=3.3
.param cload=10f

* Supplies of the device under test
Vdut vdd_dut 0 {vdd}
Vduth vddh_dut 0 {vddh}

* Driver on supplies of its own, so its energy is not counted
Vdrive vdd_drive 0 {vdd}
Vdriveh vddh_drive 0 {vddh}
Vin in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0 32.05n {vdd})
Xdriver in a vdd_drive vddh_drive 0 INV_LV_X1

* Device under test and load
Xdut a x vdd_dut vddh_dut 0 LS_DCVSL_X1
Cload x 0 {cload}

.tran 1p 42n

* Delay on the second cycle, 50 % of each side's supply
.meas tran tplh trig v(a) val='vdd/2' rise=1 td=20n targ v(x) val='vddh/2' rise=1 td=20n
.meas tran tphl trig v(a) val='vdd/2' fall=1 td=30n targ v(x) val='vddh/2' fall=1 td=30n
.meas tran tplh_ps param='tplh*1e12'
.meas tran tphl_ps param='tphl*1e12'
.meas tran tp_ps param='(tplh_ps+tphl_ps)/2'

* Translation within 10 ns of each A edge
.meas tran x_high max v(x) from=22n to=32n
.meas tran x_low min v(x) from=32n to=42n
.meas tran translates param='((x_high >= 0.9*vddh) && (x_low <= 0.1*vddh)) ? 1 : 0'

* Settled supply currents over the last nanosecond of each half period
.meas tran idd_high avg i(vdut) from=31n to=32n
.meas tran iddh_high avg i(vduth) from=31n to=32n
.meas tran idd_low avg i(vdut) from=41n to=42n
.meas tran iddh_low avg i(vduth) from=41n to=42n
.meas tran power_high param='-(vdd*idd_high + vddh*iddh_high)'
.meas tran power_low param='-(vdd*idd_low + vddh*iddh_low)'
.meas tran leak_nw param='(power_high+power_low)/2*1e9'

* Supply charge in the 10 ns after each A edge
.meas tran qdd_rise integ i(vdut) from=22n to=32n
.meas tran qddh_rise integ i(vduth) from=22n to=32n
.meas tran qdd_fall integ i(vdut) from=32n to=42n
.meas tran qddh_fall integ i(vduth) from=32n to=42n
.meas tran energy_rise param='-(vdd*qdd_rise + vddh*qddh_rise) - power_high*10e-9'
.meas tran energy_fall param='-(vdd*qdd_fall + vddh*qddh_fall) - power_low*10e-9'
.meas tran energy_fj param='(energy_rise+energy_fall)/2*1e15'

.control
set num_threads=1
.endc

.end
