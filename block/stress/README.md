# stress — the dense stress block (issue 13)

A pin that passes alone can still be lost in a crowd, when a neighbour's wire
takes its access point. This block puts every cell of ours in a crowd and
routes it.

## The netlist (`gen.tcl`, generated into `build/stress.v`)

    tclsh block/stress/gen.tcl build/sky130_eh_sc_hd.lef \
        $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef build/stress.v [seed]

4 instances of every cell of ours (each `MACRO sky130_eh_sc_hd__*` of the
merged LEF) and of the kit cells inv_1, nand2_1, nor2_1, a21oi_1, buf_1,
dfxtp_1 (88 instances with 16 cells of ours), in an order shuffled by a
32-bit LCG written in the script (seed 13; the output does not depend on
Tcl's `rand`). Pins and directions come from the two LEFs. Each input pin is
driven by an earlier instance's output (at most 4 loads per output, outputs
that load nothing yet preferred) or, one pin in five, by a primary input
`pi[0..15]`; the flip-flops' clock pins (`USE CLOCK`) by `clk`. Outputs that
load nothing are primary outputs `po[k]`. No loop. The file is written whole
or not at all.

Checks (`check_gen.tcl`, `check_netlist.tcl`): the generator run twice gives
byte-equal netlists; every input pin is on a net with exactly one driver,
every output loads something or is a port, every cell of ours has 4
instances, clock pins are driven by a port. Damage cases (`damage/`, written
for `tests/damage/`): an input tied to a net nothing drives
(`stress_netlist_undriven`), the generator seeded from the clock
(`stress_gen_clock_seed`).

## The flow (`config.mk`, shared settings in `block/common.mk`)

ORFS sky130hd, no synthesis, our cells through ADDITIONAL_LEFS/LIBS/GDS,
every instance dont_touch (lifted around PDN, as for the adder), no timing
repair, ports not buffered, CORE_UTILIZATION 65, PLACE_DENSITY 0.75. The
clock `clk` (50 ns, `stress.sdc`) is virtual: the flip-flops' clock pins are
an ordinary net from the port, so CTS adds no buffer and the routed netlist
holds exactly the generated instances. (With a real clock CTS adds three
clkbuf_4, needs dont_touch lifted from the clock sinks (ODB-0370) and its
buffers connected to the grid by hand; measured by the helper who wrote this
block, and dropped for the simpler form: the block is for routing.)

Sign-off: the routed blocks' checks of `block/block.mk` (`stress.mk` calls
its BLOCK_RULES for this block): block-route (DRT-0199, last count 0),
block-count, block-drc-klayout and block-drc-magic on the sign-off GDS (pins
drawn), block-lvs. All in `make test`.

Damage cases (`tests/damage/`): `stress_netlist_undriven`,
`stress_gen_clock_seed` (above) and the routing's, `stress_pin_covered`:
th22_1's first input pin under a met1 obstruction 0.14 um past its li1 (the
LEF edit of the pin-access damage cases, `tests/damage/lef_obs.tcl`), merged
into a copy of the library LEF (the undamaged copies first merged and
compared with the library's); the undamaged block (make test's own flow of
it) passed pin access, and the damaged one, run to global routing, must stop
at pin access with DRT-0073 on that pin and no other (or, if pin access
found a way, end detailed routing with violations).

## Commands

    make stress          # the netlist check, the flow and the block's checks, with a summary
