# The stress block (block/stress/gen.tcl) is for routing: timing is reported,
# not repaired. Its clock is virtual (no port): the flip-flops' clock pins
# are an ordinary net from the port clk, so CTS adds no buffers and the
# routed netlist holds exactly the generated instances (block-count).
create_clock -name clk -period 50
set_input_delay  0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
