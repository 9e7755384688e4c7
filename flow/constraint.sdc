# REFERENCE CLOCK
# din[20] is the 100 MHz reference; the other inputs come from the analog
# blocks and the register port, and the outputs go to switches and the
# pump, all in the reference domain.
create_clock -name ref -period 10.0 [get_ports {din[20]}]
set_clock_uncertainty 0.25 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock ref $inputs
set_output_delay 2.0 -clock ref [all_outputs]
set_input_transition 0.2 $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
