# lvs.tcl -- netgen comparison of a routed block: extracted layout against the
# powered routed netlist, each cell described by its SPICE subckt.
#   netgen -batch source block/signoff/lvs.tcl      (lvs.sh sets the env)
# env: EH_LAYOUT  extracted SPICE (lvs_extract.tcl)
#      EH_VERILOG powered netlist (OpenROAD write_verilog -include_pwr_gnd)
#      EH_TOP     top cell
#      EH_REFS    SPICE/CDL files with the cells' subckts (space separated;
#                 X-card devices sky130_fd_pr__*, as the kit's .spice, not its .cdl)
#      EH_SETUP   netgen setup (sky130A_setup.tcl: device classes, property
#                 tolerances, fill and tap cells ignored: they have no devices)
#      EH_REPORT  report file
# The verdict is read from the report by lvs.sh: netgen's exit code says nothing.
foreach v {EH_LAYOUT EH_VERILOG EH_TOP EH_REFS EH_SETUP EH_REPORT} {
    if {![info exists env($v)] || $env($v) eq ""} {puts "LVS-ERROR env $v is not set"; exit 2}
}
foreach f [concat $env(EH_LAYOUT) $env(EH_VERILOG) $env(EH_SETUP) $env(EH_REFS)] {
    if {![file readable $f]} {puts "LVS-ERROR input '$f' not found"; exit 2}
}
set top $env(EH_TOP)
set lay [readnet spice $env(EH_LAYOUT)]
# reference: the cell subckts first, then the netlist that instantiates them
set refs $env(EH_REFS)
set sch [readnet spice [lindex $refs 0]]
foreach f [lrange $refs 1 end] {readnet spice $f $sch}
readnet verilog $env(EH_VERILOG) $sch
lvs "$lay $top" "$sch $top" $env(EH_SETUP) $env(EH_REPORT)
