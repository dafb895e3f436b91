# damage: the Monte Carlo run on the corner's plain model section (no mismatch) instead of its _mm section: every sample is the same and the mc-small check must fail
C=sky130_eh_sc_hd__th22ndr_1
source $ROOT/tests/damage/common.inc
check mc-small $TMPD/res cell=$C corner=tt n=4 spec=$ROOT/cells/$C/$C.tcl netlist=$B/$C.rc.spice dir=$D/mc variant=
