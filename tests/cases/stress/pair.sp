PAIR testbench for the stress check's own tests
Xdut a x vdd_dut vddh_dut 0 PAIR
Cload x 0 10f
.end
