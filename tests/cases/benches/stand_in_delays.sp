Ideal-delay stand-ins on an ideal input ramp

* Supplies and input
.param vdd=1.2 vddh=3.3
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)

* Stand-ins with the benches' loads
Xshifter a x vdd vddh 0 LS_DCVSL_X1
Xinverter a y vdd vddh 0 INV_LV_X1
Cx x 0 10f
Cy y 0 5f

.tran 1p 20n

* Write the waveforms for a crossing search outside ngspice
.control
set num_threads=1
run
wrdata waves.txt v(a) v(x) v(y)
.endc

.end
