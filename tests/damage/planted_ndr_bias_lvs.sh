# damage: planted fault -- th22ndr_1's MOS-NDR bias node hi loses its only contact (the hi gate pad): LVS must fail
source $ROOT/tests/damage/bias_cut.inc
extract lvs $D/$C.lvs.spice
check lvs $TMPD/res cell=$C layout=$D/$C.lvs.spice cdl=$ROOT/cells/$C/$C.cdl dir=$D
