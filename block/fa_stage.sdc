# No clock in a delay-insensitive block. A virtual clock only lets STA report the paths.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.01 [all_outputs]
