# damage: planted fault -- th22ndr_1's MOS-NDR bias node hi loses its only contact (the hi gate pad): the extracted walk (tt) must fail
source $ROOT/tests/damage/bias_cut.inc
extract rc $D/$C.rc.spice
check func $TMPD/res cell=$C corner=tt spec=$ROOT/cells/$C/$C.tcl netlist=$D/$C.rc.spice dir=$D
