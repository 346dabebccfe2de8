# HUSTLE block constraints

# Time the lanes against a virtual clock
create_clock -name lanes -period 10
set_input_delay 1 -clock lanes [all_inputs]
set_output_delay 1 -clock lanes [all_outputs]

# Load each output
set_load 0.01 [all_outputs]
