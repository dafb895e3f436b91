# PRE_PDN_TCL of the routed blocks: lift dont_touch so that pdngen's global
# connections reach every instance's power pins (block/hooks.tcl sets it
# again after PDN)
unset_dont_touch [get_cells *]
puts "ever-hold: dont_touch lifted for the power grid's global connections"
