# ncl_add4 timing constraints (issue 13); block/spec_test.tcl compares every
# command here with the spec, and STA (block/signoff/sta.tcl) and the flow
# (block/config.mk SDC_FILE) read it. Units are those of the Liberty files:
# ns and pF.
#
# The block has no clock. A virtual clock (no port) is the reference of the
# port delays, so that every path from an input to an output is timed through
# the cells' arcs.
create_clock -name vclk -period 10
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# design rule limits: the sky130hd limits OpenLane uses
set_max_transition  0.75 [current_design]
set_max_capacitance 0.2  [current_design]
set_max_fanout      10   [current_design]

# on-chip variation: early paths 5 % faster, late paths 5 % slower
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
