Isolation figures with a garbled state value and a garbled settled flag, as a broken print would leave them

* A circuit for the operating point
V1 vddh 0 3.3
R1 vddh 0 10meg

.control
set num_threads=1
op
echo "dcvsl_high_state_mv = 1.2e+00"
echo "ls_dcvsl_x1_state_mv = 4.2e+01,3"
echo "ls_cm_x1_settled = 1.0e+00,0"
quit
.endc

.end
