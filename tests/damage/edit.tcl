# edit.tcl -- Magic helper of the damage tests: load a cell copy, apply the
# edit in env EH_EDIT (Tcl, with the cell's floor plan in $plan), save it.
set root $env(ROOT)
source $root/tcl/cellspec.tcl
source $root/tcl/floorplan.tcl
source $root/tcl/route.tcl
set spec [cellspec::load $env(EH_SPEC)]
set plan [fp::plan $spec]
addpath $env(EH_DIR)
load $env(EH_CELL) -silent
proc um {v} {return [format %.3fum $v]}
eval $env(EH_EDIT)
select top cell
save $env(EH_DIR)/$env(EH_CELL).mag
gds write $env(EH_DIR)/$env(EH_CELL).gds
quit -noprompt
