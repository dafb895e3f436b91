# ncl_add4 has no clock. A virtual clock gives the tools a reference for the
# port delays, so that every path from an input to an output (and around the
# acknowledge loops, which STA cuts) is timed through our cells' arcs.
create_clock -name vclk -period 20
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
