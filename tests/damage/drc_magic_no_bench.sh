# damage: the benches missing (Magic makes an empty cell of a missing file, which has no error): drc-magic must fail
source $ROOT/tests/damage/common.inc
mkdir -p $TMPD/empty
check drc-magic $TMPD/res cell=$C dir=$TMPD/empty
