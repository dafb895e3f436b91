# damage: the characterization's charge tolerance put back to ngspice's default (1e-14 C, above the charge of an internal node): the convergence check against the 10x tighter run must fail
source $ROOT/tests/damage/common.inc
check lib-converge $TMPD/res cell=$C corner=tt tol=0.03 spec=$ROOT/cells/$C/$C.tcl netlist=$B/$C.rc.spice dir=$D/converge "settings=chgtol 1e-14"
