# hooks.tcl -- flow hook of the routed blocks: every instance of the netlist is
# dont_touch, so that no step of the flow (the floorplan's repair_timing, the
# placer's remove_buffers, the resizer, CTS, global route repair) removes,
# resizes or swaps it. The power grid's global connections skip dont_touch
# instances (ODB-0383: their VPWR/VGND/VPB/VNB would stay unconnected), so
# the mark is lifted around pdngen:
#   PRE_FLOORPLAN_TCL, POST_PDN_TCL: this file: set it
#   PRE_PDN_TCL: block/hooks_pre_pdn.tcl: lift it
set_dont_touch [get_cells *]
puts "ever-hold: [llength [get_cells *]] instances dont_touch"
