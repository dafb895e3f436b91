# Flow hook of the routed block (PRE_FLOORPLAN_TCL and POST_PDN_TCL): every
# instance of the hand-written netlist is dont_touch, so that no step of the
# flow removes, resizes or swaps it.
set_dont_touch [get_cells *]
puts "ever-hold: [llength [get_cells *]] instances dont_touch"
